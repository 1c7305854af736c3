Keedac loop coefficients: integrator 1 ramps at every trim code and on the tuning capacitance, integrator 2 with and without its calibration segment
.include ../cells/keedac_bias.spice
.include ../cells/keedac_ota.spice
.include ../cells/keedac_int1.spice
.include ../cells/keedac_int2.spice
.include ../cells/keedac_summer.spice
.include ../cells/keedac_ladder.spice
.include ../cells/keedac_dac.spice
.param speed=1
.param period={50n*(4-3*speed)}
.param release={1.0*period}
* k2 is read from the difference of two runs, so the tolerance is tightened.
.option reltol=1e-4

.csparam period={period}
.csparam release={release}
.csparam supply_v={vdd}
.csparam speed_v={speed}

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
iref vdd iref 10u
rref vdd iref 10meg
xbias vdd 0 iref speed vbp vbpc ib1 ib2 keedac_bias

* CONTROLS
* Integrator 1 leaves reset after one period, once the common mode has settled from the start.
* Integrator 2 leaves it at the same instant while hold2 is low. The control block sets the trim,
* the bank, the tuning capacitor and the bits.
vspeed speed 0 {speed*vdd}
vbank bank_n 0 {speed*vdd}
vtune tune 0 0
vt2 t2 0 0
vt1 t1 0 {vdd}
vt0 t0 0 {vdd}
vcal cal 0 0
vrst1 rst1 0 pwl(0 {vdd} {release} {vdd} {release+0.2n} 0)
vhold2 hold2 0 {vdd}
brst2 rst2 0 v = max(v(rst1), v(hold2))

* ZERO INPUT THROUGH THE SOURCE RESISTANCE
vsigp sigp 0 {vdd/2}
vsign sign 0 {vdd/2}
rsigp sigp inp 1k
rsign sign inn 1k

* STATIC DAC BITS
* All low to start: every cell into vgp (level -7), and the direct path at the same bits.
vs2p s2p 0 0
vs2n s2n 0 {vdd}
vs1p s1p 0 0
vs1n s1n 0 {vdd}
vs0p s0p 0 0
vs0n s0n 0 {vdd}

* LOOP FILTER, DAC AND LADDER
xint1 vdd 0 inp inn vgp vgn o1p o1n vcm ib1 speed bank_n tune rst1 t2 t1 t0 vgp vgn cm1 cm1 keedac_int1
xint2 vdd 0 o1p o1n o2p o2n vcm ib2 speed rst2 cal vg2p vg2n vg2p vg2n cm2 cm2 keedac_int2
xsummer 0 o1p o1n o2p o2n s2n s2p s1n s1p s0n s0p sump sumn keedac_summer
xladder vdd 0 tn3 tn2 tn1 vcm tp1 tp2 tp3 keedac_ladder
xdac vdd 0 vbp vbpc s2p s2n s1p s1n s0p s0n vgp vgn keedac_dac

* START
* With the reset switches closed the integrators also have an operating point with their OTAs off
* and every node at VSS. These nodes are held near mid-rail for the operating point only.
.ic v(vgp)={vdd/2} v(vgn)={vdd/2} v(o1p)={vdd/2} v(o1n)={vdd/2}
+ v(vg2p)={vdd/2} v(vg2n)={vdd/2} v(o2p)={vdd/2} v(o2n)={vdd/2}

* WIRE
cwvgp vgp 0 10f
cwvgn vgn 0 10f
cwo1p o1p 0 10f
cwo1n o1n 0 10f
cwo2p o2p 0 10f
cwo2n o2n 0 10f
cwvcm vcm 0 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let high = supply_v
let tstep = period/500
let tmax = period/100
let tshort = release + 0.9*period
let tlong = release + 1.8*period
print period release

* INTEGRATOR 1 AT EVERY TRIM CODE
* Level -7 with integrator 2 held
let code = 0
while code lt 8
  let bit2 = floor(code/4)
  let bit1 = floor(code/2) - 2*bit2
  let bit0 = code - 2*floor(code/2)
  let level = bit2*high
  alter vt2 dc = $&level
  let level = bit1*high
  alter vt1 dc = $&level
  let level = bit0*high
  alter vt0 dc = $&level
  tran $&tstep $&tshort 0 $&tmax
  let summer = v(sump) - v(sumn)
  let unit = (v(tp3) - v(tn3))/6
  let common = (v(sump) + v(sumn))/2 - v(vcm)
  let integrator = v(o1p) - v(o1n)
  wrdata ramp_code{$&code}.txt summer unit common integrator
  destroy all
  let code = code + 1
end

* TUNING CAPACITANCE AT CODE 3
* The 3x bank at SPEED high, the tuning capacitor at SPEED low
alter vt2 dc = 0
alter vt1 dc = $&high
alter vt0 dc = $&high
alter vbank dc = 0
let level = (1 - speed_v)*high
alter vtune dc = $&level
tran $&tstep $&tshort 0 $&tmax
let summer = v(sump) - v(sumn)
let unit = (v(tp3) - v(tn3))/6
let common = (v(sump) + v(sumn))/2 - v(vcm)
let integrator = v(o1p) - v(o1n)
wrdata ramp_tune.txt summer unit common integrator
destroy all
let level = speed_v*high
alter vbank dc = $&level
alter vtune dc = 0

* INTEGRATOR 2 AT CODE 3
* Level -3 (bit 1 high), each case held and then released with integrator 1
alter vs1p dc = $&high
alter vs1n dc = 0
foreach segment 0 1
  let level = $segment*high
  alter vcal dc = $&level
  foreach hold 1 0
    let level = $hold*high
    alter vhold2 dc = $&level
    tran $&tstep $&tlong 0 $&tmax
    let summer = v(sump) - v(sumn)
    let unit = (v(tp3) - v(tn3))/6
    let common = (v(sump) + v(sumn))/2 - v(vcm)
    let integrator = v(o2p) - v(o2n)
    wrdata int2_cal{$segment}_hold{$hold}.txt summer unit common integrator
    destroy all
  end
end
.endc
.end
