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
