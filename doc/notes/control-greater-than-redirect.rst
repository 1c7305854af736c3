Bench control: a comparison read as a redirect
==============================================

The tuned sine records stopped after their transients with "ambiguous output redirect": the line
that turns the three trim nodes into a code compared them with ``>``, which the ngspice control
language takes as an output redirect, so the run log had no figures. The calibration bench had the
same line.

Fix: both decks compare with ``gt``. A control block checked in plain ngspice gives code 5 for the
levels 1.8, 0.1 and 1.7 V.
