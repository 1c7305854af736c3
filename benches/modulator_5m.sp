Keedac mean code at half-scale DC input, 5 MHz
.include ../cells/keedac_modulator.spice
.model keedac_logic_model d_cosim simulation="$ROOT/build/cosim/keedac_cosim.so" delay=100p

* RECORD
* Edges at 10 ns + k x 200 ns; reset ends at edge 8, the mean is taken over edges 74 to 201.
* The trim stays at its reset code 3, as after power-up without a calibration.
.param vdiff=0.35
.param speed=0 period=200n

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
save v(code2) v(code1) v(code0) v(sigp) v(sign) v(inp) v(inn) v(xdut.vgp) v(xdut.vgn) i(vriop) i(vrion)
* The maximum step scales with the clock period: 8 ns here against 2 ns at 20 MHz.
tran 4n 40.41u 0 8n
meas tran vinp avg v(inp) from=14.81u to=40.41u
meas tran vinn avg v(inn) from=14.81u to=40.41u
meas tran vgp avg v(xdut.vgp) from=14.81u to=40.41u
meas tran vgn avg v(xdut.vgn) from=14.81u to=40.41u
meas tran vsp avg v(sigp) from=14.81u to=40.41u
meas tran vsn avg v(sign) from=14.81u to=40.41u
meas tran replica avg i(vriop) from=14.81u to=40.41u
meas tran replican avg i(vrion) from=14.81u to=40.41u
let rin_kohm = ((vinp - vinn) - (vgp - vgn)) / ((vsp - vinp) - (vsn - vinn)) * 1
let iu_ua = (replica + replican) / 7 * 1e6
print rin_kohm iu_ua
wrdata codes.txt v(code2) v(code1) v(code0)
.endc
