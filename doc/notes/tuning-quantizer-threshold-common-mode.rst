Tuning: the thresholds move with the summer's common mode
=========================================================

The transistor-level tuning runs chose codes two to five steps above the right one at every corner
but fast_cold_lv (table in logic.rst). The tuning itself did what it should. In a first run at tt
and SPEED high, with the comparator of that time (lvt pairs of 4/1 um), the summer ramped at 0.52
loop units a cycle on the 4x bank, which is k1 = 2.08 at code 3, but the outer comparators tripped
at about -5.4 and +5.3 units against -6 and +6 on the ladder. The fit over the crossings then read
a threshold step about 10% short, so the logic took k1 as 10% high and chose code 5.

Each comparator's preamplifier subtracts its reference pair (the ladder taps, around the ladder's
VCM) from its signal pair (the summer outputs), four equal nfets on one tail. The two pairs balance
exactly at the tap difference only when both have the same common mode. The integrator OTAs hold
their outputs about 20 mV above VCM, and during tuning the summer's common mode sat 8 to 17 mV
above the ladder's (``summer_cm_mv`` of the tuning bench). In a ramp of the quantizer alone at tt,
with the present comparator (a differential ramp through 6 kOhm, run outside the bench set), the
thresholds were within 0.005 units of -6 to +6 with the input common mode at VDD/2, and at -4.85,
-3.11, -1.51, +1.51, +3.11 and +4.85 units with it 15 mV higher, 19 to 24% short.

The fix belongs to the quantizer or to the common mode of the summer.
The loop sees the same short thresholds in normal operation, as a quantizer gain well above one.
Until then ``tuning_k1`` stays open: the tuning trims k1 against the thresholds the comparators
really have, and the row measures it against the ladder's taps.

A preamplifier with a tail of its own for each pair (two mirrored tails of half the current) was
tried on a copy of the comparator that has regular 16/0.5 um pairs. With the signal's common mode
15 mV above the ladder's, the seven thresholds then sat within 1.1 mV of the taps at tt on nominal
devices. Over 30 mismatch samples at tt the offsets of the outer comparators rose to 7.9 and 13.2 mV
sigma, because at two and three LSB both pairs balance near the end of their range, where any
mismatch of the tails or pairs moves the threshold most. It was not kept. A preamplifier with a
wider linear range (degenerated pairs) or a summer whose common mode follows the ladder's VCM is
the next step.

Second attempt: the OTA's output common mode
--------------------------------------------

The OTA's mirrors were redrawn in equal units (doc/notes/ota-output-common-mode.rst), which took
the summer's common mode during tuning from 8 to 17 mV above VCM to within -6.4 to +2.5 mV of it.
The tuning bench (signoff sim, all five corners and both speeds, extracted DAC core) then gave:

===============  =====  ====  =====  =========  ===============
corner           speed  code  k1     error (%)  summer CM (mV)
===============  =====  ====  =====  =========  ===============
tt               1      3     2.029  1.5        -1.8
tt               0      3     2.003  2.8        -3.8
slow_cold        1      3     1.961  4.8        +0.6
slow_cold        0      2     2.078  0.9        -2.1
slow_hot         1      4     1.878  8.8        +2.5
slow_hot         0      3     1.973  4.2        0.0
slow_hot_hv      1      0     2.006  2.6        +0.5
slow_hot_hv      0      0     1.984  3.7        -1.5
fast_cold_lv     1      6     2.154  4.6        -4.5
fast_cold_lv     0      5     2.228  8.1        -6.4
===============  =====  ====  =====  =========  ===============

The row holds at eight of the ten points, and the worst error fell from 23.1 to 8.8%. At slow_hot
(SPEED high) and fast_cold_lv (SPEED low) the code is one step off, in the direction that the sign
of the remaining common-mode difference predicts. The comparators still move their thresholds by
about 2.5% a millivolt, so the next step is to hold the summer's common mode on the ladder's VCM by
a slow servo that senses the midpoint of the summer's shunt and sets the OTAs' common-mode
reference, or a comparator whose pairs do not share a tail.

Third attempt: thresholds that ignore the common mode
-----------------------------------------------------

The comparator's preamplifier now pairs each summer input with one ladder tap on a tail of its own
(doc/notes/comparator-offset-attempt-3.rst), so the pairs balance where INP - REFP equals INN - REFN
whatever either common mode is. A DC sweep of the quantizer alone, with the input's common mode 5 mV
above VCM, moves the outer thresholds by at most 0.06% a millivolt (was 1.3 to 2.4%). The tuning
bench at every corner and both speeds (signoff sim, build/tuning_a3) then read the SPEED high points
below, and SPEED low at slow_cold 5.10% (code 3).

At SPEED low the remaining error is the tuning capacitance. The model bench measures the k1 of the
plain ramp over that of the tuning ramp (``tune_c_ratio``) at 3.84 to 3.88 at SPEED low and 3.88 to
3.92 at SPEED high, where the logic's limits assume 4, so the tuning takes k1 as about 3% high and
leans to the larger capacitor. We widened the twelve units of the tuning capacitor by 4.9% in area
(doc/design/integrators.rst), which brings the SPEED low ratio to 3.98 to 4.01, and ran the SPEED
low points again (build/tuning_ratio2 of a scratch clone with that change):

===============  =====  ====  =====  =========
corner           speed  code  k1     error (%)
===============  =====  ====  =====  =========
tt               1      3     2.029  1.5
tt               0      3     2.003  2.8
slow_cold        1      3     1.961  4.8
slow_cold        0      2     2.078  0.8
slow_hot         1      3     1.984  3.7
slow_hot         0      3     1.973  4.2
slow_hot_hv      1      0     2.006  2.6
slow_hot_hv      0      0     1.984  3.7
fast_cold_lv     1      7     2.056  0.2
fast_cold_lv     0      7     2.022  1.8
===============  =====  ====  =====  =========

Every point is within 5%, the worst 4.8% at slow_cold SPEED high. The clean-clone CI run of the
design with both changes (commit b2aff47) gave the same ten figures. What was tried and not kept:

- A slow servo that held the summer's common mode within 0.09 mV of VCM through integrator 2's
  reference gave the same codes as the new comparator alone, so it is not needed. It showed that
  integrator 2, held in reset, latches with its outputs at VSS when its reference falls below 0.44 to
  0.55 V, which the servo caused at power-up in one of 30 mismatch samples. With the ladder's VCM as
  its reference this cannot happen.
- Widening the 3x bank as well brings the SPEED high ratio to 4.0, but the bank is part of the
  operating capacitance at SPEED low, whose k1 then fell by 2.6%: slow_hot_hv at SPEED low ran out of
  trim range (code 0, 5.96%), and tt at SPEED low chose code 3 at 5.10%.
- Scaling the logic's limits by the measured ratios (0.974 and 0.964) instead: the logic bench's
  sweep of the untrimmed k1 from 0.82 to 1.25 then left up to 5.0% at SPEED high and 5.5% at SPEED
  low, against 3.98% with the limits for a ratio of 4, because the crossing sum moves in steps of
  one to three counts and the limits fall differently on them. The logic was left as it is.

The SPEED high tuning keeps its bias of about 2.5%, which the 6% steps and the fit's resolution
leave within the 5% at every corner in these runs.
