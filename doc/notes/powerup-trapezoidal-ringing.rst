Power-up record: the DAC current alternated by 0.1% under the trapezoidal rule
===============================================================================

The first run of ``benches/powerup.sp`` at tt (``signoff sim signoff/records/records.toml
powerup``, sign-off tolerance reltol 1e-3, trapezoidal integration, 2 us maximum step) gave a DAC
current that alternated between 8.8959 and 8.8859 uA from one time point to the next until the
record's end, 1 ms after power-up: 0.11%, wider than the 0.1% band that the record measures. Its
mean, 8.8909 uA, was right, but the settling time read 226.5 us, set by the alternation.

Cause: the trapezoidal rule does not damp point-to-point ringing of a current when the time step
is far longer than the circuit's own time constants, as it is here once the supply has settled.
Gear integration removed it, which points there; the node that rings was not traced.

Fix: the deck integrates with Gear at reltol 1e-4. The current is then smooth to 1e-10, its final
value stays 8.8909 uA, and the settling time reads 203.75 us at tt. A 0.5 us step at reltol 1e-5
gave 255.66 us at slow_hot against 255.38 us.
