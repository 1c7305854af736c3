Comparator offset: third attempt
================================

The third design pairs each summer input with its own reference on a tail of its own, enlarges the
reference devices and doubles the StrongARM's input pair. The middle comparator's offset at tt falls
from 3.60 to 2.66 mV sigma, the seven comparators' offset at the slow corners from 3.5 to 2.2 mV,
and both rows now meet 3 mV. The thresholds no longer follow the difference between the summer's and
the ladder's common modes, and the summer's load is lower than before.

Cause
-----

The second design (doc/notes/comparator-offset-attempt-2.rst) put all four preamplifier devices on
one tail, the signal inputs on one side of the branches and the ladder taps on the other. At a
threshold of two or three LSB one device of each pair is nearly off, so the two that carry the
current each move the trip by about 1.8 times their own threshold shift. The outer comparators were
therefore worse than the middle one, 3.6 to 3.7 mV against 2.8 to 3.0 mV over 30 samples. The same
shared tail makes the balance depend on the common mode of each side. With the summer 5 mV above
VCM the thresholds fell 6 to 12% short of their taps, the effect behind the open tuning_k1 row
(doc/notes/tuning-quantizer-threshold-common-mode.rst).

What is left once every comparator is balanced is the signal devices (16/0.5 um, 1.3 mV each), whose
area the summer's load sets, the reference devices of the same size, and the StrongARM behind a
preamplifier gain of 4 to 5.

Change
------

INP is now paired with REFP and INN with REFN, each pair on its own mirrored tail of 11 uA. The
drains cross as before (INP and REFN on one branch, INN and REFP on the other). The two pairs
together balance where INP - REFP = INN - REFN, that is at (INP - INN) = (REFP - REFN) for any
common mode of either side, and at its threshold each comparator's pairs sit balanced with about
equal currents in all four devices. A systematic difference between the signal and the reference
devices is the same in both pairs and drops out of the threshold (to within 0.3%, below), so the
reference devices, which the summer does not see, can be made larger at the same W/L.

==================  ==============================  ==============================================
Part                Second design                   Third design
==================  ==============================  ==============================================
pairing             INP, INN, REFP, REFN on one     INP with REFP, INN with REFN, a tail each
                    tail
tail                nfet mirror, 48/1, 22 uA        two nfet mirrors, 24/1, 11 uA each
signal devices      16/0.5, two fingers             unchanged
reference devices   16/0.5, two fingers             32/1, four fingers
StrongARM pair      4/0.3                           8/0.3, two fingers
loads, cascodes     42k, 2/0.15                     unchanged
==================  ==============================  ==============================================

The ports of keedac_comparator and keedac_quantizer are unchanged, so no bench or the modulator
needed a change. The comparator bench already measures the middle comparator inside the quantizer.

We also looked at the averaging network proposed in the second attempt. In a linear model of seven
preamplifiers (tanh transfer, loads R0, resistors R1 between neighbours) the network cuts the
preamplifiers' share of the offset to 0.45 to 0.65, but without dummies beyond the ends it pulls the
outer thresholds inward by 15 to 40 mV, and with two dummies at each end and R1 = 2 R0 still by
0.7 to 1.2 mV. The ladder has no taps beyond three LSB for the dummies' references, and the dummies'
inputs would add to the summer's load, so the network was not built.

Results
-------

Schematic, ``signoff sim`` runs under build/attempt3/ (third design) and build/a3/ (second design,
from a worktree of the previous commit). The second design's offsets are the CI run's.

=======================================================  ==============  ==============  ==================================
Figure                                                   Second design   Third design    Run folder (third design)
=======================================================  ==============  ==============  ==================================
comparator_offset, middle, 10 samples, tt                3.60 mV         2.66 mV         build/attempt3/comparator
quantizer_offset, 30 samples, slow_cold                  3.50 mV         2.16 mV         build/attempt3/quantizer_trip
quantizer_offset, 30 samples, slow_hot                   3.52 mV         2.21 mV         build/attempt3/quantizer_trip
per comparator, slow_cold                                2.76 to 3.97    2.09 to 2.50    build/attempt3/quantizer_trip
per comparator, slow_hot                                 3.02 to 4.06    2.15 to 2.54    build/attempt3/quantizer_trip
preamplifier zeros alone, root-mean-square, slow_hot     (not run)       2.20 mV         build/attempt3/quantizer_trip
comparator_delay, tt                                     0.547 ns        0.571 ns        build/attempt3/comparator_nominal
comparator_delay, slow_hot                               0.838 ns        0.872 ns        build/attempt3/comparator_nominal
quantizer supply power, tt (ladder included)             403.9 uW        410.9 uW        build/attempt3/comparator_nominal
summer_step tau_ns, tt                                   2.315 ns        1.855 ns        build/attempt3/summer_step
summer_step tau_ns, slow_hot_hv                          2.644 ns        2.120 ns        build/attempt3/summer_step
summer_step settled_pct, slow_hot_hv                     99.999%         100%            build/attempt3/summer_step
=======================================================  ==============  ==============  ==================================

The three steps were run one after the other (slow corners, 30 samples, build/a3/tails_qt,
build/a3/ref32_qt and build/attempt3/quantizer_trip; comparator at tt, build/a3/tails_cmp):

=====================================  ==========================  =============  ============
Step                                   Root-mean-square, slow_hot  Row's figure   Middle, tt
=====================================  ==========================  =============  ============
second design                          (not run)                   3.52 mV        3.60 mV
a tail for each pair                   3.04 mV                     2.51 mV        3.66 mV
reference devices 32/1                 2.69 mV                     2.52 mV        (not run)
StrongARM pair 8/0.3                   2.40 mV                     2.21 mV        2.66 mV
=====================================  ==========================  =============  ============

The root-mean-square of the seven comparators' sigmas is 2.32 mV at slow_cold and 2.40 mV at
slow_hot. The row's figure, the sum of the seven offsets over the square root of seven, reads lower
over these 30 samples (2.16 and 2.21 mV). The middle comparator gives 2.35 and 2.54 mV there. The
StrongARM and latch add about 0.6 to 1.0 mV in quadrature to the preamplifiers' 2.2 mV.

The summer sees less load. We take this to come from each signal device sharing its tail with one
reference device only, so that the tail follows the input by about half and partly bootstraps the
signal device's gate-source capacitance. The preamplifier is slower. At 20 MHz its group delay is
1.11 ns at tt against 0.70 ns, and that of the summer's 6 kOhm with the comparators alone 1.41 ns
against 1.86 ns (scratch AC deck, build/a3/acpole.py, not in the repository). Of the 0.41 ns, the
larger reference devices account for about 0.25 ns and the StrongARM pair for 0.15 ns. The sum changes little. The quantizer bench's ramp, which lags by the
summer and the preamplifier together, gives 2.77 ns against 2.83 ns for the middle comparator at tt
and 3.18 against 3.20 ns at slow_hot_hv, and 2.70 against 2.31 ns for the outer comparators, which
were faster than the middle one before.

Thresholds and the common mode
------------------------------

The preamplifiers' zeros were taken from a DC sweep of the quantizer behind 6 kOhm per side with the
clock low, its source's common mode at VCM and 5 mV above it (scratch deck, build/a3/zeros.py,
nominal devices, not in the repository). The error is the zero minus the tap difference, in % of the threshold:

=============  ==================  =====================  ==================  =====================
Corner         Second design, 0    Second design, +5 mV   Third design, 0     Third design, +5 mV
=============  ==================  =====================  ==================  =====================
tt             0                   -7.0 to -10.1%         -0.25 to -0.26%     -0.36 to -0.37%
slow_cold      0                   -8.0 to -11.9%         +0.04 to +0.25%     -0.05 to -0.20%
slow_hot       0                   -7.1 to -9.2%          +0.02 to +0.05%     -0.09 to -0.12%
slow_hot_hv    0                   -6.3 to -8.8%          -0.09 to -0.10%     -0.17 to -0.18%
fast_cold_lv   0                   -8.0 to -11.8%         -0.07 to -0.16%     -0.28 to -0.35%
=============  ==================  =====================  ==================  =====================

The sensitivity falls from 1.3 to 2.4% of the threshold a millivolt to at most 0.06% a millivolt.
With nominal devices the third design's thresholds sit within 0.33 mV of the taps in the DC sweep,
a gain error of up to 0.25% that comes from the two device sizes. Behind the clocked StrongARM
(quantizer_trip without mismatch, build/attempt3/quantizer_trip_nominal) the offsets are within
0.53 mV at all five corners, against 0.34 mV for the second design.

Cost
----

quantizer_trip took 410 CPU s for its 60 draws (6.8 s a draw), and comparator 961 CPU s for its 10
draws. Neither bench changed.

Not done
--------

The sine, modulator, calmode, tuning and yield benches were not run with this comparator. The
tuning_k1 row should gain from the lower common-mode sensitivity, but that needs the tuning bench.
The model bench's trip points and lags will change with the new preamplifier.
