Model: stable amplitude read from a noise dip
=============================================

The model's stable-amplitude search first ended at the first amplitude whose SNDR did not beat the
SNDR 2 dB lower. On the tt parameters at 5 MHz it returned -6 dBFS, although the loop held every
level up to -1 dBFS with no overload and its integrators bounded: at -5.5 dBFS one noisy record read
58.21 dB against 58.54 dB at -7.5 dBFS. A record's SNDR scatters by about 1 dB with the noise seed
and the signal phase, so a rise test of 2 dB reads that scatter as instability.

Fix: an amplitude now fails on a long overload, on an integrator beyond 40 units, or on an SNDR
collapse of more than 3 dB below the best SNDR of the amplitudes below it (``model/performance.py``,
``msa``). Tests cover a 2.5 dB dip that must not end the search and a 3.5 dB one that must. The CI
run reads -1 dBFS at every corner and both speeds.
