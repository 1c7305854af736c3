DAC core
========

``keedac_dac_core`` holds the seven unit current cells of the binary DAC and one dummy unit. Cell 2
has four units, cell 1 two and cell 0 one. Each unit carries I_u = IREF/8 = 1.25 uA, so the cells
deliver 5, 2.5 and 1.25 uA. The common-mode return resistors that complete the DAC are in
``keedac_dac`` and are not part of the drawn core.

Unit
----

Each unit is a cascoded pfet current source with resistive degeneration, steered by a pfet pair:

- four res_high_po segments in series from VDD (0.35 x 48.26 um each, about 200 kOhm in all), which
  drop 0.25 V
- the source, pfet_01v8_lvt W = 8 um, L = 2 um, gate VBP
- the cascode, pfet_01v8_lvt W = 2 um, L = 0.5 um, gate VBPC
- two switches, pfet_01v8_lvt W = 1 um, L = 0.35 um, from the cascode drain into IOP and ION, gated
  by the cell's SkP and SkN

The core has no VSS pin, so the resistors' bodies are on VDD and every segment lies in the n-well.
VBP and VBPC come from replicas of the same unit in ``keedac_bias``.

Layout
------

The layout is drawn by ``layout/keedac_dac_core.py`` (gdstk), and ``make layout`` writes
``build/gds/keedac_dac_core.gds``. The block is 52.4 x 143.6 um.

.. image:: ../dac_layout.png
   :height: 450

The picture is drawn from that GDS by ``tools/plot_layout.py`` (``make layout-png``), with the
implant and marker layers hidden.

The eight unit places form two rows of four. Row 1 is the mirror image of row 0 across a routing
channel, so the transistors of both rows face the channel and the resistors run away from it.

============  =========  =========  =========  =========
Row           Column 0   Column 1   Column 2   Column 3
============  =========  =========  =========  =========
1 (top)       cell 2     cell 1     cell 0     cell 2
0 (bottom)    cell 2     dummy      cell 1     cell 2
============  =========  =========  =========  =========

- Each place is 10 um wide. Its four resistor segments are vertical stripes at a 2.5 um pitch, joined
  in a serpentine by local interconnect at their heads. Above them are a well-tie row, the source,
  and beside each other the cascode and the switch pair.
- The channel holds twelve metal 2 buses: S1P, S1N, S2P, S2N, VDD, VBP, IOP, ION, VBPC, VDD, S0P,
  S0N. Each unit drops its six terminals to their buses on metal 1. The two VDD buses shield the
  bias lines and the outputs from the switch drives (``doc/notes/dac-switch-drive-coupling.rst``).
- The dummy place has all four segments, the source, the cascode and both switches, with every
  terminal on VDD.
- A ring of dummies surrounds the array: one resistor segment and one source (W = 2 um, L = 2 um) at
  each end of each row, and one segment across the far end of each row, all shorted to VDD.
- The n-well is tied by a tap row in every place, no more than 6 um from any p-diffusion, and by an
  n-tap guard ring under a metal 1 VDD ring around the block.

Every port is labelled in the top cell: VDD on the metal 1 ring, the others on their metal 2 buses at
the left end of the channel.

Matching
--------

With the degeneration, the unit current depends on the resistor and on the source's threshold, both
of which are matched by construction: every unit is drawn alike, at the same pitch and with the same
neighbours, which the dummy place and the ring provide at the array's edges.

The four units of cell 2 sit at the corners and the pair of cell 1 is point-symmetric about the
centre, so both centroids fall on the centre of the array and a linear gradient leaves W1 = I1/I2
unchanged to first order. Cell 0 cannot be centred. It sits half a column (5 um) and half a row
(40 um) away from the centre, so W0 follows a gradient in proportion to that offset.

The foreground calibration measures both lower weights against cell 2, so static errors are removed
whatever their origin. The arrangement matters for gradients that change after a calibration, such
as temperature across the die, and for the word before calibration. The cascodes and the switches
are matched by construction only, because their mismatch reaches the output current divided by the
cascode's gain.

Ports
-----

=========  =========  ===============================================
Port       Direction  Function
=========  =========  ===============================================
VDD        supply     source supply and n-well
VBP        in         gate of the unit sources
VBPC       in         gate of the cascodes
S2P, S2N   in         switch gates of cell 2
S1P, S1N   in         switch gates of cell 1
S0P, S0N   in         switch gates of cell 0
IOP, ION   out        output currents, held near VDD/2 by integrator 1
=========  =========  ===============================================

A low SkP steers cell k into IOP and a low SkN into ION.

Sign-off
--------

Results of ``signoff run signoff/dac.toml -j 2 --out build/layout/dac_run``, which took 18 s. The
row's figures come from the extracted core with the schematic bias block.

- DRC: no violation in Magic's full rules or in the kit's KLayout deck. Antenna and density rules
  were not run.
- LVS: Magic and netgen match 64 devices and 11 ports, after the series segments are merged and the
  shorted dummies are dropped.
- Extraction, capacitance only: 1073 fF of wiring, of which 931 fF is the n-well to the substrate.
  IOP carries 20.3 fF and ION 19.8 fF. The largest coupling from a switch drive is 1.05 fF (S2N to
  IOP, all units together).
- The planted fault ``tests/faults/dac_place_to_wrong_cell.patch`` (cell 0's place given to cell 1)
  is caught by LVS.

The row ``dac_unit_current`` (``benches/dac_weights.sp``) holds the mean unit current within 2% of
IREF/8, taken as the current that reaches the pin.

=============  ======  ======  =========  ==============
Corner         W1      W0      I_u (uA)   I_u error (%)
=============  ======  ======  =========  ==============
tt             0.5000  0.2500  1.2701     0.49
slow_cold      0.5000  0.2500  1.2541     0.56
slow_hot       0.5000  0.2500  1.2622     0.04
slow_hot_hv    0.5000  0.2500  1.2751     0.70
fast_cold_lv   0.5000  0.2500  1.2633     0.14
=============  ======  ======  =========  ==============

The weights are exact to 0.0002% because a capacitance-only extraction leaves the DC circuit as in
the schematic. Mismatch was not part of this run. The bench also runs under ``--samples``. It takes
four operating points, about 0.8 s of CPU.

The modulator bench ran on the extracted core at tt and slow_cold (``signoff sim
signoff/keedac.toml modulator --corner tt --out build/layout/mod`` and the same at slow_cold, 11
minutes each, two at once). The mean-code error was 0.17% at tt and 0.40% at slow_cold, against 2%.
The other three corners were not run.
