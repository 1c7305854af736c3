Mismatch benches of the quantizer and the integrators
=====================================================

Two short decks give one mismatch draw's offsets of the quantizer and of the integrators, for the
yield bench that is still to be built. Each prints its figures once a run, so a row with
``samples = N`` turns them into statistics.

Quantizer trip points
---------------------

benches/quantizer_trip.sp holds keedac_quantizer (ladder and seven comparators) behind the summer's
6 kOhm per side with 40 fF of summer load, clocked at 20 MHz with 200 ps edges, and finds the trip
point of every comparator in one run. A trip point is the summer's differential output at which the
comparator decides high. Its offset is the trip point minus the difference of its own ladder taps
(REFP minus REFN) in the same run.

The source's common mode follows the ladder's VCM, as the integrators' outputs do through their
common-mode loops. The comparators' kickback moves the ladder's common mode by about 1 mV with the
input's history. The second comparator design moved each threshold by about 2% a millivolt of
difference between the common modes of signal and reference, and with the source held at VDD/2 its
trips moved by up to 0.3 mV with the order of the visits. The present design moves them by less
than 0.1% a millivolt (doc/notes/comparator-offset-attempt-3.rst).

The run has four parts:

- With the clock low, the difference ramps at 2 mV/ns across every threshold and back. The mean of
  each preamplifier's two zero crossings is its zero, which places the search.
- An upward pass visits each comparator once, 1.5 mV below its zero, after a cycle at -4 LSB. Each
  visit follows a low decision of that comparator.
- A downward pass, after a cycle at +4 LSB, visits each one again above its zero (three steps below
  it where the first visit was already high), each after a high decision. Where both visits fell on
  one side of the trip, further visits step outward until one falls on the other side.
- From the two visits the deck interpolates an estimate, and a closing pass visits each comparator
  on the far side of that estimate from the nearer visit, at least 0.4 mV away.

The control block sets the difference at each falling clock edge, 25 ns before the next decision,
and writes the clock, the input, the taps, the outputs and each comparator's latch nodes sn and rn to
trip.txt. benches/quantizer_trip.py then takes, for each comparator, the nearest visit below the
trip and the nearest above it (by their decisions). The latch difference sn - rn of both grows from
the clock edge in proportion to the distance from the trip until the latch saturates, so the trip is
interpolated between the two inputs at the latest instant at which neither difference has passed
0.3 V. The decisions bound the result.

Checks made while building it (slow_cold and slow_hot, the schematic):

- Against a 15-step bisection of each comparator (reltol 1e-4, trtol 1, a scratch copy of the deck),
  the interpolated trips of 8 mismatch draws agree within 0.041 mV rms and 0.13 mV at worst (56
  trips). The nominal circuit agrees within 0.05 mV.
- The comparators' hysteresis, measured by the same bisection with the previous decision forced low
  and then high, is about 1 uV. The pass order places one of the two visits after a low decision and
  the other after a high one.
- trtol 3 was chosen from 1, 2, 3, 5 and 7. Beyond 3 the agreement with the bisection degrades to
  0.06 mV rms and 0.2 mV at worst.

The bench prints trip0_mv to trip6_mv, offset0_mv to offset6_mv, and offset_mv, the sum of the
seven offsets over the square root of seven. Independent offsets of one spread give offset_mv that
spread, so its sigma over samples is the root-mean-square of the comparators' sigmas, which the row
``quantizer_offset`` judges. The ramp's zero crossings are printed too (zero_up0 to zero_down6, in
V), because ngspice prints every measure.

Integrator offsets
------------------

benches/integrator_offset.sp holds integrator 1 in the network of int1_loop (the source's 1 kOhm,
the DAC with keedac_bias fed by an ideal 10 uA, the summer and R2 loads, the VCM divider) and
integrator 2 in the network of int2_loop, driven at VDD/2 through 100 ohm. keedac_int1 is
instantiated as int1_loop does at the time of writing (BANK_N tied to SPEED, TUNE low). Each
integrator has a testbench servo of 1 mA/V from its output difference into its virtual grounds,
since an integrator has no DC feedback of its own.

Two operating points are taken, with the DAC at code 4 (MSB cell into VGP, lower cells into VGN)
and with the reverse pattern:

- ota1_offset_mv and ota2_offset_mv are the virtual grounds' difference, the OTA's input at zero
  output, as the mean of the two patterns.
- input_offset_mv is the differential input that makes integrator 1's mean current zero with the DAC
  at mid-scale. The mean of the two patterns' servo currents is the network's own imbalance (OTA
  offset through the common-mode return, the input resistors' and return resistors' mismatch), and
  the two input paths' resistances, read from the same run, turn it into volts.
- dac_unit_ua (the difference of the two patterns) and input_kohm are printed as checks.

Hand checks in scratch copies of the deck (tt, no mismatch): a 2 mV source in series with OTA 1's
positive input read -2.000 mV, and the input offset -2.779 mV, which is 1 + 80 kOhm / 206 kOhm times
it. A 62.5 nA source into VGP read -5.005 mV at the input (62.5 nA times 80.09 kOhm). A -1 mV source
at OTA 2's input read +1.000 mV.

Figures
-------

Sigma over 30 samples (``signoff sim ... --samples 30``, schematic). The quantizer's figures come
from the third comparator design, and its history is in doc/notes/comparator-offset-attempt-3.rst
and the notes before it.

=====================  =========  ========
Figure (mV)            slow_cold  slow_hot
=====================  =========  ========
offset_mv              2.16       2.21
ota1_offset_mv         2.21       2.12
ota2_offset_mv         2.55       2.48
input_offset_mv        3.31       3.26
=====================  =========  ========

Cost
----

CPU seconds of one draw at slow_cold with signoff's ngspice settings, on the schematic (run folders
under build/mismatch/). The machine's 8 cores were shared with other runs, and the same runs took
longer when the load average was 36 than when it was about 3:

=================  ===========  ============  ==========================================
Part               Load 3       Load 36       Contents
=================  ===========  ============  ==========================================
quantizer_trip     7.6          11.8 to 14.0  netlist 1.0, ramp 1.1, 23 clock cycles
quantizer_trip.py  0.3          0.3           post script
integrator_offset  2.4          2.7 to 2.9    netlist 1.1, two operating points
=================  ===========  ============  ==========================================

With the DAC bench's 1 s a draw costs about 11 s at the lighter load, within the 15 s allowed, and
about 16 s at the heavier one. The figure at load 3 is the mean over the 8 draws of the accuracy
check above.

Every DC point costs a full gmin stepping under signoff's ``ngbehavior=hsa`` (about 0.3 s for the
quantizer, 0.6 s for the integrators), so neither deck sweeps: the quantizer finds its zeros with a
transient ramp, and the integrator deck takes two operating points.

In CI
-----

quantizer_trip runs under the row ``quantizer_offset`` (30 samples at slow_cold and slow_hot), which
prints every figure above in the run logs. integrator_offset has no row. signoff runs only the
benches that rows use, so nothing in CI runs it until the yield bench calls it.
