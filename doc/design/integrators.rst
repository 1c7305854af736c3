Integrators
===========

Both integrators are active-RC around keedac_ota. A positive differential input, or a differential
current pushed into VGP and pulled out of VGN, makes OUTP - OUTN ramp up. The capacitor of the P side
therefore runs from VGP to OUTN. Every switch on the virtual-ground side is an lvt transmission gate,
because regular devices are off at mid-rail at 1.62 V and -40 C.

First integrator
----------------

- Input resistors are res_high_po, 79 kOhm per side in eight segments.
- C1 per side is a 1x bank of 0.6 pF and a 3x bank of 1.8 pF, which BANK_N low connects to the
  virtual ground. The logic drives BANK_N low at SPEED low, and during tuning and the weight steps
  at SPEED high. Each bank is 0.82 of its nominal value fixed plus binary trim capacitors of 0.06,
  0.12 and 0.24 of nominal, so C = Cnom (0.82 + 0.06 code), with code 3 giving the nominal value.
- A tuning capacitor of 7.2 pF per side, 12 times the 1x bank, is connected by TUNE, which the logic
  drives high only during tuning and the weight steps at SPEED low. It has no trim.
- RST high shorts each side's capacitors from the virtual ground to the output.
- SPEED goes to the OTA only. Inverters inside the cell make the complements of BANK_N, TUNE, RST
  and T2..T0.

Tuning capacitance
------------------

The tuning step times a ramp of integrator 1 across the ladder (logic.rst), and it needs a slow
ramp, about 24 cycles from the lowest threshold to the highest, to resolve k1 to a few percent.
Both speeds therefore tune on four times their operating capacitance at the trim code TRIM_RESET
(3):

=====  =================  ==========================  =====
SPEED  operating C1       tuning C1                   ratio
=====  =================  ==========================  =====
high   1x bank            1x and 3x banks             4
low    1x and 3x banks    both banks and 12x          4
=====  =================  ==========================  =====

At SPEED high the 3x bank already gives the ratio, and because both banks carry the same trim it
holds at every code. At SPEED low the clock period and the capacitance are both four times those at
SPEED high, so the plain ramp crosses the ladder in about 6 cycles and resolves k1 only to about
13% (review row R11). More ramps from other starting points do not help, because with the DAC
switching on the falling edge and odd levels, the sampled ramp only ever lands on two phases of
the clock. We added the tuning capacitor instead, which makes the speed low tuning the speed high
one in every detail.

The tuning capacitor is twelve units of 21.30 x 14.51 um per side, 3709 um2 in all. Drawn at
exactly three times the two banks at code 3 (twelve units of 20.80 x 14.17 um, the same
perimeter-to-area ratio as the banks), the kit's capacitor model gives a ratio of 4.000 at every
capacitor corner, but the model bench measured 3.84 to 3.88 in circuit at the five corners
(tune_c_ratio_5m, the k1 of the plain ramp over that of the tuning ramp), and the SPEED low tuning
chose a code one step high at slow_cold. The units were widened by 4.9% in area, after which the
model bench read 3.98 to 4.01 (signoff sim at the five corners, schematic). The cause of the
missing 3.5% is not found: the capacitances alone do not give it. At SPEED high the 1x and 3x banks measure 3.88 to 3.92
against the 4 that the logic assumes, which the SPEED high tuning takes as a k1 about 2.5% high. The
3x bank is part of the operating capacitance at SPEED low, so widening it as well moved the SPEED
low k1 down by 2.6% and left slow_hot_hv at SPEED low below the trim range (code 0, 5.96% low, a
scratch tuning run), and it was not kept. The tuning capacitor is not trimmed, so the logic works
out its limits from TRIM_RESET (logic.rst).

Both plates of the tuning capacitor have a transmission gate (8 um nfet_01v8_lvt and 8 um
pfet_01v8_lvt), so that outside tuning its 150 fF of bottom plate hangs on neither the output
nor the virtual ground. The two gates in series are about 7 kOhm at slow_cold; they shift the ramp
by a few millivolts but do not change its slope. With both banks or the tuning capacitor connected,
a copy of int1_loop with BANK_N low at SPEED high and TUNE high at SPEED low, run outside the bench
set at all five corners, gave a differential phase margin of 55.8 degrees worst (fast_cold_lv,
SPEED low) and 56.1 degrees at SPEED high, so the ramps are clean.

The weight steps of the calibration keep the tuning capacitance (logic.rst). On the operating
capacitance the single-bit loop swung integrator 1 by up to 0.71 V, mostly in the first cycles of
step A, and a quarter of k1 brings that well under the tuning ramp's own peak.

Second integrator
-----------------

- R2 is 98 kOhm per side in eight segments, followed by a 3 x 98 kOhm segment on the virtual-ground
  side. An lvt transmission gate (W = 40 um each) bypasses the segment while CAL is low.
- C2 per side is 1.0 pF, plus 3.0 pF connected while SPEED is low.

Switch sizes
------------

At slow_cold a 1 um lvt nfet with its source at 0.84 V conducts only about 92 kOhm (a 1 um pfet_01v8_lvt,
39 kOhm). A switch in series with a capacitor puts a zero into the integrator, which showed up as a
phase lead of about 1 ns at 10 MHz in the first cut. The trim gates are therefore transmission gates
of 4, 8 and 16 um (1x bank) and 8, 16 and 32 um (3x bank), and the bank gates are 80 um of each
device. The tuning capacitor's gates are 8 um, because they only carry the ramp. From the gate resistance, the phase lead left by the 3x bank is estimated at about 0.5 ns,
which is small against the 200 ns clock period at SPEED low.

Ports
-----

=============  =========  =====================================================
Port           Direction  Function
=============  =========  =====================================================
INP, INN       in         input (chip pins for int1, int1 outputs for int2)
VGP, VGN       in/out     virtual grounds, for the DAC and its return (int1)
OUTP, OUTN     out        integrator outputs
VCM            in         common-mode reference
IBIAS          in         OTA bias current from keedac_bias
SPEED          in         high for 20 MHz, low for 5 MHz (OTA current and compensation, and int2's 3x bank)
BANK_N         in         low connects the 3x bank of C1 (int1)
TUNE           in         high connects the tuning capacitor of C1 (int1)
RST            in         high shorts the integrating capacitors
T2, T1, T0     in         C1 trim code, both banks (int1)
CAL            in         high inserts the 3 x 98 kOhm segment (int2)
GP, GN         in         OTA input gates, joined to VGP, VGN by the modulator
CMS, CMG       out, in    OTA common-mode sense and amplifier gate, joined by the modulator
=============  =========  =====================================================

int2's virtual grounds VGP and VGN are ports too, so that its differential loop can be opened.

Closed-loop lag
---------------

int1_loop prints lag_ns, the delay of the closed-loop response from the input pins against an ideal
integrator. The excess phase is taken at two frequencies (1 and 5 MHz at SPEED high, 0.25 and
1.25 MHz at SPEED low) and fitted as e = wl/w - w tau, so the leak of the finite DC gain drops out.
int2_loop prints the same figure for the second integrator. The table is from both benches at
every corner (schematic) after the tuning capacitor was added, with the bias cell of the same tree.

=============  ===============  ===============  ===============  ===============
Corner         int1, SPEED 1    int1, SPEED 0    int2, SPEED 1    int2, SPEED 0
=============  ===============  ===============  ===============  ===============
tt             1.60 ns          7.24 ns          1.89 ns          8.53 ns
slow_cold      1.49 ns          6.22 ns          1.81 ns          7.69 ns
slow_hot       1.97 ns          9.05 ns          2.40 ns          11.0 ns
slow_hot_hv    1.90 ns          8.86 ns          2.29 ns          10.6 ns
fast_cold_lv   1.33 ns          5.78 ns          1.56 ns          6.69 ns
=============  ===============  ===============  ===============  ===============

At SPEED low the lag is a similar share of the 200 ns clock period as at SPEED high.
