OTA output common mode above VCM
================================

The comparators' thresholds move with the difference between the summer's common mode and the
ladder's VCM (doc/notes/tuning-quantizer-threshold-common-mode.rst). The summer's common mode
follows the two integrators' outputs, and int1_loop read integrator 1's output common mode 16 to 28
mV above VCM at SPEED high and 30 to 37 mV at SPEED low (tt, slow_cold, fast_cold_lv, slow_hot_hv).
The model bench's loop deck read the summer 10 mV above VCM at tt at SPEED high and 17 mV at SPEED
low, and its trip-point deck, run at that common mode, put the outer thresholds at 5.2 units
instead of 6.

Cause
-----

An operating point at tt showed the first stage 1.07 uA short of balance per side. The common-mode
amplifier makes it up by steering its pair 10.1 against 8.6 uA, which needs 20 mV at its gate. Three
mirrors were off their drawn ratios because their devices had unequal widths: the steered loads
(6 um) against the amplifier's diode (4 um) gave 1.40 instead of 1.5 at SPEED high and 1.28 at SPEED
low, and the 2 um sink of the fixed loads' reference gave 0.47 instead of 0.5 of IBIAS at tt and 0.43
at slow_cold. Narrow-width and short-channel effects move each ratio with the corner and with the
current density, hence the difference between the speeds.

Fix
---

- The steered loads are three 2/0.5 um units and the amplifier's diodes two, the fixed loads three
  7/1 um units, and the reference sink one 4/0.5 um unit like those of the tails.
- With every ratio drawn in equal units the output sat 14 to 29 mV below VCM, because the tails lose
  5 to 9% of their current to channel-length modulation at their lower drain voltage. The fixed loads'
  diode was widened from 7 to 7.5 and then 7.7 um (two units).
- int1_loop then reads the output common mode within -11.8 to +11.7 mV of VCM over tt, slow_cold,
  slow_hot, slow_hot_hv and fast_cold_lv at both speeds (was +16 to +37 mV), and int2_loop within
  -6.0 to +1.6 mV. The phase margins stay at 64 to 80 degrees.
- The model bench's loop deck reads the summer within -4.6 to +2.6 mV of VCM over the five corners
  and both speeds, and the outer trip points at 5.80 to 6.32 units (was 5.2). The tuning then picks
  code 3 at tt at both speeds (was 6).

These are schematic runs of signoff sim on a scratch copy before the change landed. The remaining
spread comes from the tails' channel-length modulation, which differs by corner. Each millivolt of
common-mode difference still moves the outer thresholds by about 2.5%, because the comparator's
pairs share a tail in weak inversion, so the quantizer stays sensitive to it.
