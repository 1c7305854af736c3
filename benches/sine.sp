Keedac sine record, -6 dBFS at 20 MHz
.include ../cells/keedac_modulator.spice
.model keedac_logic_model d_cosim simulation="$ROOT/build/cosim/keedac_cosim.so" delay=100p

* RECORD
* Edges at 10 ns + k x 50 ns; reset ends at edge 8, the record starts at edge 74 and holds 1024 cycles.
* The trim stays at its reset code 3, the nominal code for tt.
* The sine sits in bin 7 of the record, 136.71875 kHz, 0.35 V differential peak (half of 0.70 V).
.param amp=0.175 fin=136.71875k

.param speed=1 period=50n

* SOURCES
vsigp sigp 0 sin({vdd/2} {amp} {fin})
vsign sign 0 sin({vdd/2} {-amp} {fin})
rcal cal_start 0 1k
.include modulator_harness.inc

.control
set num_threads=1
save v(code2) v(code1) v(code0)
tran 1n 55u 0 2n
wrdata codes.txt v(code2) v(code1) v(code0)
.endc
