Integrator 1: bank port shorted to the N-side bank
==================================================

When the logic took over the 3x bank of C1, ``keedac_int1`` first got a port named ``BANKN``. SPICE
names are not case sensitive, so the port was the same net as the N-side bank node ``bankn``, and
the bank's gate drive was tied to its own capacitor plate. ``int1_loop`` at tt, SPEED low, then had
no operating point for the OTA (45.6 dB of DC gain became 28 dB) and no unity-gain crossing to
measure.

The port is now ``BANK_N``, and the modulator's net is ``bank_n``. ``int1_loop`` at tt gave 67.4 and
70.7 degrees at SPEED high and low, against 67.4 and 70.8 degrees before the tuning capacitor was
added, whose gates add a little junction capacitance at the virtual grounds and outputs.
