OTA
===

keedac_ota is a fully differential two-stage Miller OTA shared by both integrators. Each integrator
sets its own bias current (20 uA into the first, 15 uA into the second), and every current inside the
OTA is a fixed multiple of IBIAS.

Circuit
-------

- The input pair is nfet_01v8_lvt, W = 50 um, L = 0.5 um, at 3/2 IBIAS per side. Its tail stays
  above 0.21 V at slow_cold with the input common mode near VDD/2.
- The first-stage loads are pfet_01v8_lvt. Half of the load current (L = 1 um) is fixed by a PMOS
  diode, and the other half (L = 0.5 um) is controlled by the common-mode amplifier. Regular pfets
  need about 1.2 V of VSG here, which would leave the input pair no headroom at 1.62 V.
- The output stage is a pfet_01v8_lvt common source (W = 72 um, L = 0.5 um) with an NMOS sink of
  9 IBIAS (180 uA at full speed in the first OTA). The sink is sized so that at quarter bias it still
  absorbs the current of the summer input at 0.4 V below mid-rail.
- Miller compensation is 0.5 pF with a 800 Ohm res_high_po nulling resistor per side. For SPEED low,
  a second branch of 0.25 pF and 2.2 kOhm is connected to the output by an lvt transmission gate.
- Common-mode sense is two 100 kOhm res_high_po strings (eight segments each) from the outputs, each
  bypassed by 100 fF. An lvt pair compares the sense node with VCM and drives the controlled loads
  through a PMOS diode. VCM only sees a gate.
- The controlled loads, the common-mode amplifier's diodes and the fixed loads' reference are built
  of equal units (2/0.5 um and 7/1 um pfets, 4/0.5 um nfets), so their ratios hold at both speeds.
  With unequal widths the output common mode sat 16 to 37 mV above VCM, and 12 mV more at SPEED
  low (doc/notes/ota-output-common-mode.rst). The fixed loads' diode is 7.7 um wide against the
  loads' 7 um, which centres the remaining spread on VCM. The reference sink now carries IBIAS/2 instead of
  IBIAS/4, which costs about 10 uW per OTA at SPEED high.

The sense node (CMS) and the common-mode amplifier's gate (CMG) are separate ports, joined by the
integrator's parent. The loop-gain testbenches open the common-mode loop between them, so no probe
source sits inside a block.

Ports
-----

=========  =========  =========================================================
Port       Direction  Function
=========  =========  =========================================================
INP, INN   in         inputs, nfet_01v8_lvt gates
OUTP       out        rises with INP - INN
OUTN       out        complement of OUTP
VCM        in         output common-mode reference, draws no DC current
IBIAS      in         bias current into an NMOS diode
SPEED      in         high for 20 MHz, low for 5 MHz (rail to rail)
CMS        out        common-mode sense node, joined to CMG by the parent
CMG        in         common-mode amplifier gate
=========  =========  =========================================================

Loop gain
---------

The int1_loop and int2_loop testbenches measure the loop gain by Tian's method (voltage and current
injection at the same point, T = (Tv Ti - 1) / (Tv + Ti + 2)). The differential loop is opened at the
OTA's input gates, between the integrator's GP/GN ports and its virtual grounds, with antisymmetric
injection on both sides. The common-mode loop is opened between CMS and CMG. Both testbenches hold the integrator in its
real network: input resistors and 1 kOhm source (int1), the DAC at code 4 with its common-mode return
(int1), R2 with CAL low (int2), summer inputs of 14 kOhm (int1) and 14.3 kOhm (int2) per side into a
6 kOhm node at VDD/2, R2 of int2 as load of int1, and keedac_bias fed with 10 uA. A differential DC
servo with a pole far below 1 kHz holds the first integrator's output against the DAC's one unit of
differential current. It has no effect at the analysis frequencies.

Phase margin in degrees, with the crossover in MHz in parentheses. The specification's limit is
55 degrees, and the design target is 60.

=============  =================  =================  =================  =================
Corner         int1 DM, SPEED 1   int1 CM, SPEED 1   int1 DM, SPEED 0   int1 CM, SPEED 0
=============  =================  =================  =================  =================
tt             67.3 (96)          74.1 (28)          70.8 (21)          80.6 (5.5)
slow_cold      74.4 (102)         78.0 (28)          74.3 (23)          82.1 (5.2)
slow_hot       70.2 (78)          76.0 (22)          73.2 (17)          81.7 (4.2)
slow_hot_hv    70.2 (83)          76.6 (23)          72.3 (18)          81.5 (4.5)
fast_cold_lv   66.5 (112)         71.8 (34)          70.4 (26)          79.8 (6.7)
=============  =================  =================  =================  =================

=============  =================  =================  =================  =================
Corner         int2 DM, SPEED 1   int2 CM, SPEED 1   int2 DM, SPEED 0   int2 CM, SPEED 0
=============  =================  =================  =================  =================
tt             65.6 (82)          74.7 (23)          66.8 (18)          80.8 (4.2)
slow_cold      72.1 (87)          77.8 (22)          70.8 (19)          82.0 (4.1)
slow_hot       68.0 (66)          75.7 (18)          69.9 (14)          81.6 (3.3)
slow_hot_hv    67.9 (70)          76.6 (19)          68.8 (15)          81.6 (3.5)
fast_cold_lv   64.5 (98)          73.1 (28)          65.7 (23)          80.2 (5.1)
=============  =================  =================  =================  =================

Other figures
-------------

- DC gain in circuit is 51 to 52 dB at SPEED high and 44 to 47 dB at SPEED low, below the 60 dB
  target. The resistive summer load limits the second stage to about 25 dB.
- The second integrator's crossover is 66 to 98 MHz, above its 60 MHz target, because both OTAs
  share one cell and the second one needs 15 uA of bias for its output swing at quarter bias.
- In a transient with loads and quartered bias, the differential output ramps to at least 1.0 V
  (int2) and 1.09 V (int1), both at fast_cold_lv, before the OTA's differential input error exceeds
  30 mV. This check was run by hand on copies of the testbench decks at all five corners and is not
  a CI figure.
- Static power at tt and SPEED high is 813 uW for the first OTA and 611 uW for the second, plus their
  bias currents of 36 uW and 27 uW, which the bias block supplies. The sum, 1.49 mW, is within the
  1.8 mW budget.
