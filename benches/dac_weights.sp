Keedac DAC core cell currents, one cell steered into IOP at a time, DC
.include ../cells/keedac_bias.spice
.include ../cells/keedac_dac_core.spice
.param vdd=1.8

* SUPPLIES
vddbias vddb 0 {vdd}
vdddac vddd 0 {vdd}
vspeed speed 0 {vdd}

* REFERENCE AND BIAS
* The unit current is judged against the current that reaches the pin, shunt included.
iref vddb nref 10u
rref vddb nref 10meg
vpin nref iref 0
xbias vddb 0 iref speed vbp vbpc ib1 ib2 keedac_bias
rib1 ib1 0 1
rib2 ib2 0 1

* SWITCH DRIVES
* Every cell starts steered into ION.
vs2p s2p 0 {vdd}
vs2n s2n 0 0
vs1p s1p 0 {vdd}
vs1n s1n 0 0
vs0p s0p 0 {vdd}
vs0n s0n 0 0

* OUTPUTS HELD AT MID-RAIL
viop iop 0 {vdd/2}
vion ion 0 {vdd/2}

xcore vddd vbp vbpc s2p s2n s1p s1n s0p s0n iop ion keedac_dac_core

.control
set num_threads=1
op
let high = v(vddd)
set high = "$&high"
let iu_nominal = i(vpin) / 8
set iu_nominal = "$&iu_nominal"

* cell 2 into IOP
alter vs2p dc = 0
alter vs2n dc = $high
op
let cell = i(viop)
set cell2 = "$&cell"
alter vs2p dc = $high
alter vs2n dc = 0

* cell 1 into IOP
alter vs1p dc = 0
alter vs1n dc = $high
op
let cell = i(viop)
set cell1 = "$&cell"
alter vs1p dc = $high
alter vs1n dc = 0

* cell 0 into IOP
alter vs0p dc = 0
alter vs0n dc = $high
op
let cell = i(viop)
set cell0 = "$&cell"

let w1 = $cell1 / $cell2
let w0 = $cell0 / $cell2
let iu_ua = 1e6 * ($cell2 + $cell1 + $cell0) / 7
let w1_error_pct = 100 * abs(w1 / 0.5 - 1)
let w0_error_pct = 100 * abs(w0 / 0.25 - 1)
let iu_error_pct = 100 * abs(iu_ua / (1e6 * $iu_nominal) - 1)
print w1 w0 iu_ua w1_error_pct w0_error_pct iu_error_pct
.endc
.end
