Keedac calibration mode at zero input, short count
.include ../cells/keedac_modulator.spice
.model keedac_logic_model d_cosim simulation="$ROOT/build/cosim/keedac_cosim_cal.so" delay=100p

* SEQUENCE
* Edges at 10 ns + k x 50 ns. Reset ends at edge 8 and CAL_START rises at edge 12. The bench's
* logic settles 32 cycles and counts 64 in each of steps A, B and C, after the tuning step,
* so the steps run with the trim code that the tuning chooses at the corner, on the 1x and 3x banks.

.param speed=1 period=50n

* SOURCES
* Zero input: both pins at VDD/2 through the source's 1 kOhm.
vsigp sigp 0 {vdd/2}
vsign sign 0 {vdd/2}
vstart startsrc 0 pwl(0 0 620n 0 620.2n {vdd})
rstart startsrc cal_start 1k
.include modulator_harness.inc

* DAC REPLICA
* One cell at a time into riop: cell 2, then cell 1, then cell 0.
.include dac_replica.inc
vsel2 sel2 0 pwl(0 0 2u 0 2.001u {vdd})
vsel2b sel2b 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
vsel1 sel1 0 pwl(0 {vdd} 2u {vdd} 2.001u 0 4u 0 4.001u {vdd})
vsel1b sel1b 0 pwl(0 0 2u 0 2.001u {vdd} 4u {vdd} 4.001u 0)
vsel0 sel0 0 pwl(0 {vdd} 4u {vdd} 4.001u 0)
vsel0b sel0b 0 pwl(0 0 4u 0 4.001u {vdd})
xrcore rvdd rvbp rvbpc sel2 sel2b sel1 sel1b sel0 sel0b riop rion keedac_dac_core
vriop riop 0 {vdd/2}
vrion rion 0 {vdd/2}

.control
set num_threads=1
save v(xdut.trim2) v(xdut.trim1) v(xdut.trim0) v(xdut.calcount) v(xdut.d2) v(xdut.vgp) v(xdut.vgn) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) v(cal_busy) i(vriop)
save v(xdut.xint1.t0p) v(xdut.xint1.t1p) v(xdut.xint1.t2p) v(xdut.xint1.bankp) v(xdut.xint1.t30p) v(xdut.xint1.t31p) v(xdut.xint1.t32p)
save v(xdut.xint1.t0n) v(xdut.xint1.t1n) v(xdut.xint1.t2n) v(xdut.xint1.bankn) v(xdut.xint1.t30n) v(xdut.xint1.t31n) v(xdut.xint1.t32n)
tran 1n 24u 0 2n

* DC WEIGHTS
meas tran cell2 avg i(vriop) from=1.5u to=1.9u
meas tran cell1 avg i(vriop) from=3.5u to=3.9u
meas tran cell0 avg i(vriop) from=5.5u to=5.9u
let dc_w1 = cell1 / cell2
let dc_w0 = cell0 / cell2

* SWINGS WHILE BUSY
meas tran busy_rise when v(cal_busy)=0.9 rise=1
meas tran busy_fall when v(cal_busy)=0.9 fall=1
let int1 = v(xdut.o1p) - v(xdut.o1n)
let int2 = v(xdut.o2p) - v(xdut.o2n)
let int1_abs = abs(int1)
let int2_abs = abs(int2)
meas tran int1_peak_v max int1_abs from=$&busy_rise to=$&busy_fall
meas tran int2_peak_v max int2_abs from=$&busy_rise to=$&busy_fall
let busy_cycles = (busy_fall - busy_rise) / 50n
meas tran trim2 find v(xdut.trim2) at=$&busy_fall
meas tran trim1 find v(xdut.trim1) at=$&busy_fall
meas tran trim0 find v(xdut.trim0) at=$&busy_fall
let trim_code = 4 * (trim2 gt 0.9) + 2 * (trim1 gt 0.9) + (trim0 gt 0.9)
print dc_w1 dc_w0 int1_peak_v int2_peak_v busy_cycles trim_code

* RECORD FOR THE CHARGE BALANCE
* Integrator 1's capacitors, differential, across the capacitor: the OTA's own input swing drops out.
* Each plate on the virtual-ground side is weighted by its capacitor (0.82 + 0.06 code in each bank,
* the 3x bank three times the 1x) while its trim switch is closed. The 3x bank opens at the last
* counted edge, half a cycle before the last counted pulse ends, and keeps its charge after that, so
* it is counted throughout. The 1x bank's voltage alone would take the rest of that pulse as four
* times its charge.
let t0 = v(xdut.trim0) gt 0.9
let t1 = v(xdut.trim1) gt 0.9
let t2 = v(xdut.trim2) gt 0.9
let plates = 4 * (0.82 + 0.06 * t0 + 0.12 * t1 + 0.24 * t2)
let qp = 0.82 * v(xdut.vgp) + 0.06 * t0 * v(xdut.xint1.t0p) + 0.12 * t1 * v(xdut.xint1.t1p) + 0.24 * t2 * v(xdut.xint1.t2p)
let qp = qp + 2.46 * v(xdut.xint1.bankp) + 0.18 * t0 * v(xdut.xint1.t30p) + 0.36 * t1 * v(xdut.xint1.t31p) + 0.72 * t2 * v(xdut.xint1.t32p)
let qn = 0.82 * v(xdut.vgn) + 0.06 * t0 * v(xdut.xint1.t0n) + 0.12 * t1 * v(xdut.xint1.t1n) + 0.24 * t2 * v(xdut.xint1.t2n)
let qn = qn + 2.46 * v(xdut.xint1.bankn) + 0.18 * t0 * v(xdut.xint1.t30n) + 0.36 * t1 * v(xdut.xint1.t31n) + 0.72 * t2 * v(xdut.xint1.t32n)
let vcap = (qp - qn) / plates - v(xdut.o1n) + v(xdut.o1p)
wrdata cal.txt v(xdut.calcount) v(xdut.d2) vcap
.endc
