Keedac mean code at half-scale DC input, 20 MHz
.include ../cells/keedac_modulator.spice
.model keedac_logic_model d_cosim simulation="$ROOT/build/cosim/keedac_cosim.so" delay=100p

* RECORD
* Edges at 10 ns + k x 50 ns; reset ends at edge 8, the mean is taken over edges 74 to 201.
* 0.35 V differential is half of the nominal full scale, 7 x 1.25 uA x 80 kOhm.
* The trim stays at its reset code 3, as after power-up without a calibration.
.param vdiff=0.35

.param speed=1 period=50n

* SOURCES
vsigp sigp 0 {vdd/2+vdiff/2}
vsign sign 0 {vdd/2-vdiff/2}
rcal cal_start 0 1k
.include modulator_harness.inc

* DAC REPLICA
* Every cell steered into rion.
.include dac_replica.inc
xrcore rvdd rvbp rvbpc rvdd 0 rvdd 0 rvdd 0 riop rion keedac_dac_core
vriop riop 0 {vdd/2}
vrion rion 0 {vdd/2}

.csparam supply_v={vdd}

.control
set num_threads=1
save v(code2) v(code1) v(code0) v(sigp) v(sign) v(inp) v(inn) v(xdut.vgp) v(xdut.vgn) i(vvdd) i(vriop) i(vrion)
tran 1n 10.11u 0 2n
meas tran vinp avg v(inp) from=3.71u to=10.11u
meas tran vinn avg v(inn) from=3.71u to=10.11u
meas tran vgp avg v(xdut.vgp) from=3.71u to=10.11u
meas tran vgn avg v(xdut.vgn) from=3.71u to=10.11u
meas tran vsp avg v(sigp) from=3.71u to=10.11u
meas tran vsn avg v(sign) from=3.71u to=10.11u
meas tran supply avg i(vvdd) from=3.71u to=10.11u
meas tran replica avg i(vriop) from=3.71u to=10.11u
meas tran replican avg i(vrion) from=3.71u to=10.11u
let rin_kohm = ((vinp - vinn) - (vgp - vgn)) / ((vsp - vinp) - (vsn - vinn)) * 1
let iu_ua = (replica + replican) / 7 * 1e6
let power_mw = -supply * supply_v * 1e3
print rin_kohm iu_ua power_mw
wrdata codes.txt v(code2) v(code1) v(code0)
.endc
