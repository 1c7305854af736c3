Bias: unit current off at the start of the cold transients
==========================================================

In the CI run's half-scale DC records the DAC replica of the modulator bench read a unit current of
1.85 uA at slow_cold and 2.23 uA at fast_cold_lv, against 1.25 to 1.27 uA at the other corners and
against 1.254 and 1.263 uA in the DC bench of the drawn core (``dac_weights``) at the same corners.
The 5 MHz record, whose window starts later (14.8 to 40.4 us against 3.7 to 10.1 us), read 1.57 and
1.74 uA, so the current is still moving toward its DC value during the transient.

- The replica is a bias block and a DAC core of its own, on its own supply and reference, with static
  switch drives, so no switching reaches it. The transient starts from an operating point that the
  whole-modulator deck reaches only through true gmin stepping at the cold corners, and the drift
  shows that this point is not the bias block's DC state.
- The same happens to the bias of the loop: the mean-code error stays within 0.7% because the
  bench's full scale is taken from the replica, which moves alike.
- It appeared with the longer reference mirror (two 2/8 um devices in series), whose gate node and
  the 1 MOhm and 20 pF gate filter of VBP settle slowly. The runs before that change read 1.24 uA at
  slow_cold.

Not fixed yet. Until it is, figures of the whole-modulator transients at slow_cold and fast_cold_lv
(full scale, the tuned sine at fast_cold_lv) carry a unit current that is not the DC one, and the
item ``cold_bias_start`` stands in ``signoff/pending``. The next step is to find which node of the
bias the operating point leaves off and to start the transient from the bias block's own DC state.

Resolved with device bypass off
-------------------------------

The runs above were made with ``option bypass=1``, which was set on the long transients in the
same session as the longer mirror (doc/notes/device-bypass-sine.rst). With bypass a device whose
terminal voltages move less than the tolerances keeps its last evaluation, which suits a bias node
that drifts slowly from a wrong start. In the CI run without bypass the replica's seven units
carried 8.779 uA at slow_cold and 8.843 uA at fast_cold_lv on average over the 20 MHz record
(3.71 to 10.11 us), 1.254 and 1.263 uA a unit, which are the DC bench's figures at those corners.
The 5 MHz records read the same. We did not run the bypassed deck again to separate the two causes,
so the mechanism above is the likely one, not a proven one.
