Keedac C1 tuning: integrator 1's k1 at the trim code that the logic chose
.include ../cells/keedac_bias.spice
.include ../cells/keedac_ota.spice
.include ../cells/keedac_int1.spice
.include ../cells/keedac_summer.spice
.include ../cells/keedac_ladder.spice
.include ../cells/keedac_dac.spice

* Integrator 1 at the code, the summer and the ladder, with integrator 2 absent and a static DAC
* code 0 (level -7), for k1 from the ramp of the summer output (tuning_post.py). Reset ends one
* period in. speed comes from the header (the row's at), so the deck holds no default for it.
.param period={50n*(4-3*speed)}
.param code=3

.csparam period={period}
.csparam trim_code={code}

* SUPPLIES, REFERENCE AND CONTROLS
vvdd vdd 0 {vdd}
vvss vss 0 0
iiref vdd iref 10u
riref vdd iref 10meg
vspeed speedsrc 0 {speed*vdd}
rspeed speedsrc speed 1k
vt2 t2 0 {vdd*floor(code/4)}
vt1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt0 t0 0 {vdd*(code-2*floor(code/2))}
vreset resetsrc 0 pwl(0 {vdd} {period} {vdd} {period+0.2n} 0)
rreset resetsrc rst1 1k

* ZERO INPUT
vsigp sigp 0 {vdd/2}
vsign sign 0 {vdd/2}
rsigp sigp inp 1k
rsign sign inn 1k

* DAC CODE 0
* Every cell into vgp (level -7), and the direct path at the same static bits.
vs2p s2p 0 0
vs2n s2n 0 {vdd}
vs1p s1p 0 0
vs1n s1n 0 {vdd}
vs0p s0p 0 0
vs0n s0n 0 {vdd}

* BLOCKS
* The 3x bank follows SPEED as in normal operation, and the tuning capacitor is off. The
* summer's two integrator 2 inputs are joined, which loads it differentially as integrator 2
* in reset does. The second OTA's bias leg ends in a diode like the one inside the OTA.
xbias vdd vss iref speed vbp vbpc ib1 ib2 keedac_bias
xib2load ib2 ib2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xint1 vdd vss inp inn vgp vgn o1p o1n vcm ib1 speed speed 0 rst1 t2 t1 t0 vgp vgn cm1 cm1 keedac_int1
xsummer vss o1p o1n o2 o2 s2n s2p s1n s1p s0n s0p sump sumn keedac_summer
xladder vdd vss tn3 tn2 tn1 vcm tp1 tp2 tp3 keedac_ladder
xdac vdd vss vbp vbpc s2p s2n s1p s1n s0p s0n vgp vgn keedac_dac

* START
* Held near mid-rail for the operating point only: with the reset switch closed, integrator 1
* also has a solution with its OTA off and both outputs at VSS, which the solver otherwise finds.
.ic v(vgp)={vdd/2} v(vgn)={vdd/2} v(o1p)={vdd/2} v(o1n)={vdd/2}

* WIRE
cwvgp vgp vss 10f
cwvgn vgn vss 10f
cwo1p o1p vss 10f
cwo1n o1n vss 10f
cwo2 o2 vss 10f
cwvcm vcm vss 20f

.control
set num_threads=1

* RAMP
* tuning_post.py reads period_ns and code from this log beside ramp.txt.
let tstep = period/500
let tmax = period/250
let tstop = 1.8*period
save v(sump) v(sumn) v(tp3) v(tn3)
tran $&tstep $&tstop 0 $&tmax
let period_ns = period*1e9
let code = trim_code
print period_ns
print code
let summer = v(sump) - v(sumn)
let ladder_step = (v(tp3) - v(tn3))/3
wrdata ramp.txt summer ladder_step
.endc
