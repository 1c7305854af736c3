import os

# The period maps are small matrix exponentials. A threaded BLAS leaves its workers spinning
# through the cycle loop that follows and multiplies the CPU time, so one thread is asked for
# before numpy and scipy load.
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")
