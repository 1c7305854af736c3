Keedac bias and DAC core from power-up: settling of the DAC current after VDD and IREF ramp from 0 V
.include ../cells/keedac_bias.spice
.include ../cells/keedac_dac_core.spice
.param vdd=1.8
.param ramp=1u

* SUPPLY AND REFERENCE
* VDD and the 10 uA into IREF rise together from zero in the time ramp (1 us unless set). The
* transient starts from the operating point with both at zero, so no node is given an initial
* condition.
vvdd vdd 0 pwl(0 0 {ramp} {vdd})
iref vdd nref pwl(0 0 {ramp} 10u)
rref vdd nref 10meg
vpin nref iref 0
xbias vdd 0 iref vdd vbp vbpc ib1 ib2 keedac_bias
rib1 ib1 0 1
rib2 ib2 0 1

* SWITCH DRIVES
* Code 5: the MSB and 1-unit cells into IOP, the 2-unit cell into ION. The high drives are VDD.
vlow low 0 0

* OUTPUTS HELD AT HALF OF VDD
* The integrators' virtual grounds sit at VCM, which follows VDD.
viop iop 0 pwl(0 0 {ramp} {vdd/2})
vion ion 0 pwl(0 0 {ramp} {vdd/2})

xcore vdd vbp vbpc low vdd vdd low low vdd iop ion keedac_dac_core

.control
set num_threads=1
save time i(viop) i(vion) v(vdd)
* Gear integration, because under the trapezoidal rule the DAC current alternates by 0.1% from
* point to point, the width of the band; for the same reason the tolerance is ten times tighter
* than the sign-off's. A 2 us step resolves the settling time well within the 10 us it is rounded to.
option method=gear reltol=1e-4
tran 0.1u 1m 0 2u
let idac = i(viop) + i(vion)
set wr_vecnames
set wr_singlescale
let supply = v(vdd)
wrdata powerup_current.txt idac supply
.endc
.end
