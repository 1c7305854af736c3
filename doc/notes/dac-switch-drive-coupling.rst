DAC core: switch drives coupled into the outputs and the bias
=============================================================

The first extraction of the drawn core had the channel buses in the order S1P, S1N, S2P, S2N, VBP,
VBPC, IOP, ION, S0P, S0N, each 0.5 um wide at a 1 um pitch over the 50 um of the array. Every
pair of neighbours shared about 3.5 fF. ION took 3.4 fF from S0P and VBP took 3.5 fF from S2N.

- A rail-to-rail step on S0P then puts about 6 fC into the virtual ground of integrator 1, a tenth
  of the 62.5 fC that one unit delivers in a 50 ns period. The charge follows the transitions of
  the code, which is the kind of error that calibration does not remove.
- The kick on VBP decays through the bias block's gate filter (1 MOhm and 20 pF, 20 us), so it
  moves every cell for hundreds of clock periods.

Fix: the outputs sit between the bias lines (VBP, IOP, ION, VBPC) and a VDD bus on each side
separates that group from the switch drives. Inside each unit both drains are now taken out to the
left of the switch pair, so no output runs beside a gate line. In the extraction the largest
coupling from any switch drive is now 1.05 fF into IOP (S2N), 0.55 fF into ION, 1.18 fF into VBP
and 0.49 fF into VBPC, summed over all units.
