Device bypass: the sine record lost 16 dB
=========================================

The long transients (sine, modulator, modulator_5m, sine_5m, sine_tuned) ran with ``option
bypass=1``, chosen because it cut a 274-cycle piece of the sine record by 13% at tt. Nobody looked
at the accuracy that it costs. In the next CI run sine_typical read 42.39 dB at tt against 56 dB,
where the first cut had read 59.2 dB.

We ran the same tt sine deck twice on the current design: with bypass it gave 42.39 dB (signoff sim,
build/dbg_sine), and with ``bypass=0`` it gave 58.09 dB with the in-band floor flat between -65 and
-90 dB of the signal bin (ngspice run of a copy of the deck). Device bypass keeps a transistor's
last evaluation while its terminal voltages move less than the tolerances, and the integrators'
virtual grounds and the DAC's cascode nodes move by less than that from cycle to cycle, so the
charge that they integrate is wrong by a small amount every cycle.

- Fix: bypass is gone from every deck. The decks run with ngspice's default.
- The 46.3 dB of the 5 MHz record (make sine-5m) was run with bypass too, and must be run again.
