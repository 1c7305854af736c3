Calibration mode: weight estimates read low
===========================================

The first transistor-level calibration bench counted 256 cycles in each step and read both lower
weights low at every corner, the 2-unit weight by 2.1 counts of 256 at tt and by up to 3.7 counts at
slow_cold. The note blamed the first integrator's finite gain. That was wrong: the error was in the
bench.

- It averaged the analog level of S2P instead of counting bits. S2P drives the 120 kOhm
  direct-path leg and four switch gates, so its high level sits 25.6 mV below VDD at tt and its low
  level 3.8 mV above VSS. Every step mean was scaled by about 0.984, and both estimates, being
  differences of means, read 1.6 to 1.9% low. This predicts the recorded step means at tt to the
  fourth digit.
- Its windows were 250 cycles taken from CAL_BUSY's rising edge, while the logic counts 256, and
  250 is no whole number of the bit pattern's period.

Fix
---

- The sequencer brings out its counted-cycle marker (``cal_count``, node ``calcount`` in the
  modulator). The bench samples the DAC word's MSB (node ``d2``) 5 ns before each rising edge,
  exactly the decision that the logic adds at that edge, over exactly the edges it counts.
- The end state of each window is removed by the charge balance of integrator 1. The bench records
  the differential voltage across its capacitors at the instants where the DAC pulses of the first
  and last counted decisions begin and end (25.5 ns after the rising edges), and turns its change
  into MSB cycles with the MSB's step, fitted from the same window's per-cycle changes against the
  decisions. The mean of a step is then n/N + dV / (2 a N), which is no longer bounded by 1/N.
- With the end state removed, the bench's logic counts 64 cycles after 32 of settling (the
  ``keedac_cosim_cal`` library), and the run is about a third as long.

Findings
--------

The weights in the running loop then come out high against the DC weights. At tt on the schematic
core (``signoff sim ... calmode``), the 2-unit weight read 0.109% of the MSB high and the 1-unit
weight 0.008%; with 256 counted cycles (the ``keedac_cosim_short`` library in a copy of the deck)
they read 0.073% and 0.014%.

To find which part carries it, a copy of the deck put ammeters between the DAC core and its
outputs, and in series with every element that touches integrator 1's virtual ground on the P side.

- The charge that the core delivers in each window gives weights within 0.011% of the DC weights at
  both lengths, so switch timing, charge injection and the cascode node's swing in the DAC cell are
  not the cause.
- The input and common-mode return resistors, from the mean differential virtual-ground voltage,
  account for about a sixth of the difference.
- The rest flows through the switch of C1's 3x bank, which is open at 20 MHz, and to a smaller part
  through the open trim switch of code 3's top bit. In step A the bank's branch carried 0.24% of the
  window's MSB charge, against 0.06 to 0.08% in steps B and C (0.00238, 0.00063 and 0.00076 at
  N = 64, in units of the MSB charge of one cycle times N). The node between the open switch and its
  capacitor floats and follows the integrator's output, and the switch conducts enough to pass
  about 10 nA at its swing.

First attempt: the logic kept the 3x bank connected through the weight steps at SPEED high, as it
does during tuning, so that no node floats and integrator 1 swings a quarter as much. At tt the
2-unit weight then read 0.075% high, but the 1-unit weight read 0.28% low, and integrator 2 swung
0.89 V against the plan's 0.8 V, because the single-bit loop leaned on integrator 2 once k1 was a
quarter. The change was taken back. Run again on the design with the split bank switch and the
redrawn OTA mirrors, it gave the same: integrator 1 peaked at 0.44 V, but the 1-unit weight read
0.283% low at tt and 0.281% low at slow_hot_hv (calmode, signoff sim, extracted core), so it was
taken back again.

Fix: each side's bank switch is now two switches in series whose middle node is held at VCM by a
small lvt switch while the bank is open (``keedac_int1``). The switch on the virtual-ground side
then has almost no voltage across it, and the floating bank no longer exchanges charge with the
virtual ground. At tt the 2-unit weight reads 0.025% and the 1-unit weight 0.008% of the MSB high,
integrator 1 peaks at 0.56 V and integrator 2 at 0.30 V, and the phase margin of integrator 1 is
67.4 degrees at tt and 73.4 degrees at slow_cold, as before. The same path is closed in normal
operation at 20 MHz, where the bank is open too. Note that these runs calibrate with the trim code
that the tuning chose (the tuning bench chose code 6 at tt while the comparator thresholds were short, see
tuning-quantizer-threshold-common-mode.rst), whose larger C1 lowers integrator 1's swing by about
15% against code 3. The open trim switch of code 3's top bit still carries a smaller part
(about a seventh of the bank's).
