Tuning bench: the second circuit
================================

``benches/tuning.sp`` first runs the whole modulator until the tuning has chosen its code, then
measures integrator 1's k1 at that code in a second run of the same deck. Three things went wrong
on the way.

- The two circuits were first separated by ``.if (part == 1)`` and switched with ``alterparam`` and
  ``reset``. In a deck that includes the kit, any ``.if`` stops ngspice from resolving the kit's own
  parameters (``Undefined parameter [rrdl]``), so the run died before the operating point. Both
  circuits are now always in the netlist. The copy of integrator 1, summer and ladder runs from its
  own supply, which is zero in the first run.
- ``>`` and ``<`` in the control block's ``let`` and ``if`` lines are output and input
  redirections in ngspice. The code was never formed, and a file named ``half)`` appeared. The
  control block now uses ``gt`` and ``lt``.
- With its reset switch closed, the copy of integrator 1 settled at an operating point with the OTA
  off and both outputs and virtual grounds at VSS (tail node at 0 V), and the summer output did not
  move when the reset opened. The copy's virtual grounds and outputs are now held at mid-rail by
  ``.ic`` for the operating point only, and the ramp then runs at the expected rate.

The two circuits have since been split into benches/tuning.sp and benches/tuning_k1.sp, which
benches/tuning_bench.py runs one after the other, so the problem no longer arises and the first run
carries no copy (4.0 to 4.4 CPU minutes a run at tt against 7.3 to 7.5).
