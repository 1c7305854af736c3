Model over the R, C, VDD and temperature box
============================================

The C1 trim takes the C and VDD terms out of k1, so after tuning the loop keeps k2 ~ 1/(R C) and
whatever supply change follows the tuning. We ran the behavioural model over the whole box at both
speeds, with the supply moved after tuning, and with the 5 MHz tuning ramp swept in k1 and start
phase. Every figure in this note comes from the model, none from a transistor-level run.

Method
------

All figures are from the model run ``build/model_box/sweep`` (``make model-box``). The anchors are
the model bench's parameter files at the five corners, in ``build/model_box/corners/spec/model``.
From each anchor the box moves k1 as 1/(C VDD) and k2 and k2_cal as 1/(R C^2 VDD) against the
anchor's own R, C and VDD, the integrators' time constants as R C and the full scale as R. Every
other parameter (OTAs, comparators and trip points, excess delay, DAC weights, noise) stays the
anchor's. Each point is tuned and calibrated with noise as CAL_START runs it. The SNDR is that of
the corrected word at -6 dBFS, from the mean noise-to-signal ratio of 4 records (start phases a
quarter period apart, noise seeds 1 to 4).

Kit spread
----------

R and C were measured by a small ngspice run on the kit's models with the res and cap parameter
files of each corner: one R2 segment (``sky130_fd_pr__res_high_po_0p35 l=11.294``) and the fixed
plate of C2 (``sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21``), against typical at 27 C (12.200 kOhm
and 0.9999 pF). The MIM capacitor has no temperature term in the kit.

=======  ==========  =========  =========  =====
corner   R at -40 C  R at 27 C  R at 85 C  C
=======  ==========  =========  =========  =====
low      0.831       0.854      0.881      0.882
typical  0.973       1.000      1.032      1.000
high     1.107       1.138      1.174      1.124
=======  ==========  =========  =========  =====

R is lowest at the low corner and -40 C and highest at the high corner and 85 C, so the box takes R
at those two points and at typical and 27 C, C at its three corners, and VDD at 1.62, 1.8 and 1.98
V.

Box
---

The table gives the worst case of each anchor and speed over its 27 points. The stable amplitude is
the model bench's msa_dbfs: the highest amplitude below the first one whose record overloads, drives
an integrator beyond 40 units or falls more than 3 dB below the best SNDR of the amplitudes below
it.

============  ======  ============  ============  =========  ==============================  ==========  =============================
anchor        speed   k1 trimmed    k2 trimmed    SNDR (dB)  at                              MSA (dBFS)  at
============  ======  ============  ============  =========  ==============================  ==========  =============================
tt            20 MHz  1.97 to 2.10  0.72 to 1.36  56.9       R high at 85 C, C high, 1.80 V  -1.5        R low at -40 C, C low, 1.62 V
tt            5 MHz   1.94 to 2.06  0.71 to 1.34  57.3       R high at 85 C, C high, 1.98 V  -1.0        R low at -40 C, C low, 1.62 V
slow_cold     20 MHz  1.92 to 2.07  0.70 to 1.37  57.5       R high at 85 C, C high, 1.98 V  -1.5        R low at -40 C, C low, 1.62 V
slow_cold     5 MHz   1.89 to 2.07  0.69 to 1.37  57.3       R high at 85 C, C high, 1.62 V  -1.0        R low at -40 C, C low, 1.62 V
slow_hot      20 MHz  1.85 to 2.07  0.69 to 1.38  56.7       R high at 85 C, C high, 1.62 V  -1.0        R low at -40 C, C low, 1.62 V
slow_hot      5 MHz   1.83 to 2.06  0.68 to 1.38  57.4       R high at 85 C, C high, 1.80 V  -1.0        R low at -40 C, C low, 1.62 V
slow_hot_hv   20 MHz  1.94 to 2.09  0.72 to 1.40  57.8       R high at 85 C, C high, 1.80 V  -1.5        R low at -40 C, C low, 1.62 V
slow_hot_hv   5 MHz   1.92 to 2.08  0.72 to 1.40  57.1       R high at 85 C, C high, 1.80 V  -4.0        R low at -40 C, C low, 1.62 V
fast_cold_lv  20 MHz  1.97 to 2.17  0.69 to 1.36  56.5       R high at 85 C, C high, 1.98 V  -1.5        R low at -40 C, C low, 1.80 V
fast_cold_lv  5 MHz   1.92 to 2.13  0.67 to 1.34  56.5       R high at 85 C, C high, 1.98 V  -1.0        R low at -40 C, C low, 1.62 V
============  ======  ============  ============  =========  ==============================  ==========  =============================

Over all 270 points the lowest SNDR is 56.5 dB (fast_cold_lv, 20 MHz, R high at 85 C, C high, 1.98
V, trimmed k2 0.69), and 0 points are below 56 dB. The lowest stable amplitude is -4.0 dBFS
(slow_hot_hv, 5 MHz, R low at -40 C, C low, 1.62 V, trimmed k2 1.40), and 0 points are below -4
dBFS. The tuning timed out at 0 points.

Supply change after tuning
--------------------------

Each anchor, at its own R and C, is tuned and calibrated at 1.62, 1.8 and 1.98 V and then converts
at every supply from 1.62 to 1.98 V in 60 mV steps with the trim and weights it got. For each size
of step, up or down, the table gives the worst SNDR over the five anchors, both speeds and the
tuning supplies, and the worst over the cases that meet 56 dB at their tuning supply.

============  ===============  =================================================  ==================  =================================================
VDD step (V)  worst SNDR (dB)  at                                                 passing cases (dB)  at
============  ===============  =================================================  ==================  =================================================
0.00          56.7             slow_hot, 20 MHz, tuned at 1.62 V, run at 1.62 V   56.7                slow_hot, 20 MHz, tuned at 1.62 V, run at 1.62 V
0.06          57.0             slow_cold, 20 MHz, tuned at 1.80 V, run at 1.86 V  57.0                slow_cold, 20 MHz, tuned at 1.80 V, run at 1.86 V
0.12          56.5             slow_hot, 20 MHz, tuned at 1.62 V, run at 1.74 V   56.5                slow_hot, 20 MHz, tuned at 1.62 V, run at 1.74 V
0.18          56.3             slow_hot, 5 MHz, tuned at 1.62 V, run at 1.80 V    56.3                slow_hot, 5 MHz, tuned at 1.62 V, run at 1.80 V
0.24          56.2             slow_cold, 5 MHz, tuned at 1.62 V, run at 1.86 V   56.2                slow_cold, 5 MHz, tuned at 1.62 V, run at 1.86 V
0.30          55.8             slow_hot, 5 MHz, tuned at 1.62 V, run at 1.92 V    55.8                slow_hot, 5 MHz, tuned at 1.62 V, run at 1.92 V
0.36          55.7             slow_hot, 20 MHz, tuned at 1.62 V, run at 1.98 V   55.7                slow_hot, 20 MHz, tuned at 1.62 V, run at 1.98 V
============  ===============  =================================================  ==================  =================================================

Rule: calibration must be repeated once the supply has moved by more than 240 mV from the supply at
which CAL_START ran. This is the largest step, in 60 mV increments, that keeps the SNDR at -6 dBFS
at or above 56 dB at the worst corner. The worst case at that step is 0.2 dB above the limit, while
a mean of 4 records is estimated to move by about 0.3 dB with the noise seeds and start phases. A
margin below that means that a run with other seeds may set the step one increment lower.

Tuning ramp at 5 MHz
--------------------

The untrimmed k1 of each anchor is set to 0.8 to 1.25 times 2.06 through C, and the ramps' start
level is moved against the ladder in 8 steps of an eighth of one cycle's ramp step (a common shift
of the seven trip points), so that the threshold crossings sweep a whole clock period. The tuning
runs without noise. The error is that of k1 at the chosen code against 2.06, worst over the five
anchors and the start phases, with 20 MHz beside it.

=========  ===============  ===========  ================  ============
k1 factor  5 MHz error (%)  5 MHz codes  20 MHz error (%)  20 MHz codes
=========  ===============  ===========  ================  ============
0.80       -9.5             0 to 1       -9.3              0 to 1
0.85       -9.7             0 to 2       -9.6              0 to 2
0.90       -10.0            1 to 3       -10.0             1 to 3
0.95       -5.0             2 to 3       +7.2              1 to 3
1.00       -10.3            3 to 5       +6.0              2 to 4
1.05       -5.9             3 to 5       -6.0              3 to 5
1.10       -6.2             4 to 6       -6.4              4 to 6
1.15       -6.7             5 to 7       -6.9              5 to 7
1.20       -2.6             6 to 7       -2.9              6 to 7
1.25       +1.9             7 to 7       +6.4              6 to 7
=========  ===============  ===========  ================  ============

At 5 MHz the largest error is -10.3% (slow_hot, k1 factor 1.00, start phase 3/8), and 261 of 400
tunings are within the 5% of the tuning_k1 row. For one anchor and k1 the start phase moves the
chosen code by at most 1. The anchors' outer trip points sit at 5.80 to 6.32 units against 6.
Timed-out tunings: 0.
