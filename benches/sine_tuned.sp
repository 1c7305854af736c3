Keedac sine record at 20 MHz after tuning and a short calibration
.include ../cells/keedac_modulator.spice
.model keedac_logic_model d_cosim simulation="$ROOT/build/cosim/keedac_cosim_cal.so" delay=100p

* SEQUENCE
* Edges at 10 ns + k x 50 ns. Reset ends at edge 8 and CAL_START rises at edge 12, with the input
* at zero. The tuning sets the trim code of the corner, then the bench's logic calibrates with 32
* settling and 64 counted cycles a step. The sine starts at 30 us, after CAL_BUSY has fallen, and
* the record holds the 1024 cycles from edge 602.
.param amp=0.175 fin=136.71875k tsine=30u
.param speed=1 period=50n

* SOURCES
vsigp sigp 0 sin({vdd/2} {amp} {fin} {tsine})
vsign sign 0 sin({vdd/2} {-amp} {fin} {tsine})
vstart startsrc 0 pwl(0 0 620n 0 620.2n {vdd})
rstart startsrc cal_start 1k
.include modulator_harness.inc

.control
set num_threads=1
save v(code2) v(code1) v(code0) v(cal_busy) v(xdut.trim2) v(xdut.trim1) v(xdut.trim0)
tran 1n 81.31u 0 2n
meas tran busy_fall when v(cal_busy)=0.9 fall=1
let cal_margin_us = (30u - busy_fall) * 1e6
meas tran trim2 find v(xdut.trim2) at=29u
meas tran trim1 find v(xdut.trim1) at=29u
meas tran trim0 find v(xdut.trim0) at=29u
let trim_code = 4 * (trim2 gt 0.9) + 2 * (trim1 gt 0.9) + (trim0 gt 0.9)
print cal_margin_us trim_code
wrdata codes.txt v(code2) v(code1) v(code0)
.endc
