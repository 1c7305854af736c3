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

Third attempt
-------------

We first looked for the 0.28% in the runs themselves. Two copies of the deck ran the logic of the
first two attempts at tt (the 3x bank connected through the weight steps, extracted DAC core,
``signoff sim``). One put ammeters on every element at both virtual grounds (build/run_bankamp_tt),
and the other recorded the plates of the 3x bank and of the open trim capacitors
(build/run_banknodes_tt). Both read the 1-unit weight 0.283% low again.

- The counts were exact: 56, 24 and 8 ones of 64. The whole error came from the end-state term of
  step C, the last step.
- No element at the virtual grounds carried it. Between steps B and C the input and common-mode
  return resistors, the OTA gates and the open reset, tuning and trim switches moved less than 0.02%
  of the MSB charge together, and the DAC core delivered its DC weights within 0.01%.
- The logic disconnected the 3x bank at the last counted edge, where CAL_BUSY falls, but the charge
  record ends 25.5 ns later, where the last counted DAC pulse ends. For that half cycle the DAC current
  went into the 1x bank alone, so the voltage across the 1x bank, which the bench took as the charge of
  all of C1, moved four times as far as the charge did. At that instant the two banks' plates on the
  virtual-ground side were 13.7 mV apart, against less than 0.3 mV at every other window boundary.
  With the bank open through the steps nothing switches at that edge, which is why the error appeared
  only with the bank connected, and only in step C.
- On the same record, the plates weighted by their capacitors, with the charge that the 3x bank keeps
  after it opens, give +0.021% for the 2-unit weight and -0.016% for the 1-unit weight.

The 0.28% was therefore in the bench's end-state record and not in the loop. The logic's count does
not depend on the end state, so a real calibration was never affected.

The same runs show the plates of the open trim capacitors (code 3's top bit) close to the rails:
0.02 to 0.12 V and 1.57 to 1.67 V in the 3x bank, 0.06 to 0.15 V and 1.56 to 1.66 V in the 1x bank.
The operating point starts with integrator 1's outputs at the rails, and a floating plate keeps that
charge when the outputs return to mid-rail. Their lvt switches sit near conduction, but the open
switch of the 1x bank moved less than 0.001% of the MSB charge between steps, and the weighted
record above leaves no room for a larger leak in the 3x bank.

Before the cause was found we also tried the following, and kept neither.

- Trim code 7 through the steps with the 3x bank connected, so that no trim switch is open. The
  near-rail plates then dumped their charge into integrator 1 at the release into step A: 0.453 V on
  integrator 1 and 0.690 V on integrator 2 at tt, with the 1-unit weight 0.371% low on the old record
  (the run folder was reused for the final tt run).
- In the model (ideal parameters, the bench's step lengths), other step orders and a partial C1. On
  the operating C1 the peak is the first cycles of step A from reset, 12.4 loop units, which is the
  0.66 V at tt. Entering a step with an offset of 3 units from another step still reached about 12
  units with a little input noise, whatever the order or the moment of the change, so only a smaller
  k1 helps. Code 7 alone gives C1 only 1.05 times more at fast_cold_lv, where the tuning picks code 6.

Change
~~~~~~

- The logic keeps the tuning capacitance (the 3x bank at SPEED high, the tuning capacitor at SPEED
  low) from the tuning through step C and disconnects it at the last edge of step C. The trim is the
  tuned code throughout. The model's calibration loop uses the same capacitance.
- The bench weights every plate at the virtual grounds by its capacitor (0.82 + 0.06 code in each
  bank, the 3x bank three times the 1x) while its trim switch is closed, and counts the 3x bank
  throughout.

``signoff sim signoff/keedac.toml calmode`` at each corner, extracted DAC core, against the CI run
before the change:

============  ===========================  ===========================  ===============  ===============  ============
corner        integrator 1 (V), old, new   integrator 2 (V), old, new   2-unit (%), new  1-unit (%), new  run folder
============  ===========================  ===========================  ===============  ===============  ============
tt            0.660, 0.439                 0.340, 0.130                 +0.021           -0.031           build/a3b_tt
slow_cold     0.583, 0.480                 0.319, 0.123                 +0.021           -0.028           build/a3b_sc
slow_hot      0.637, 0.372                 0.297, 0.115                 +0.013           -0.030           build/a3b_sh
slow_hot_hv   0.711, 0.436                 0.361, 0.136                 +0.017           -0.019           build/a3b_shv
fast_cold_lv  0.637, 0.466                 0.402, 0.127                 +0.025           -0.040           build/a3b_fcl
============  ===========================  ===========================  ===============  ===============  ============

The weights were 0.010 to 0.044% and 0.0003 to 0.015% of the MSB before. Every row now holds at
every corner. Integrator 1 now peaks outside the weight steps: on a tuning ramp (1.84 to 4.64 us
into the run), or at slow_cold where CAL_BUSY rises and integrator 1 still carries its state from
before the calibration. The 1-unit weight reads a little lower than before, at 0.02 to 0.04%.
A first version of the new record dropped the 3x bank at the instant it opened and read the same
-0.285% as the old one at tt (build/a3_tt).

Not run: the weight steps at SPEED low in transistors (the deck runs at SPEED high only), where the
tuning capacitor's gates of about 7 kOhm at slow_cold now sit in series with 7.2 pF during the
steps, and the OpenROAD flow (``read_slang`` and a generic ``synth`` in yosys read the RTL without
error).
