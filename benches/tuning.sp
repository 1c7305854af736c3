Keedac C1 tuning: the code the logic chooses, then integrator 1's k1 at that code
.include ../cells/keedac_modulator.spice
.model keedac_logic_model d_cosim simulation="$ROOT/build/cosim/keedac_cosim.so" delay=100p

* The first run is the whole modulator. Edges at 10 ns + k x period; reset ends at edge 8,
* CAL_START rises at edge 12, and the run stops where both integrators leave reset into
* step A, four cycles after the logic set the trim. The second run powers a copy of
* integrator 1 at that code, the summer and the ladder, with integrator 2 absent and a
* static DAC code 0 (level -7), for k1 from the ramp of the summer output (tuning_post.py).
* Both circuits are always in the netlist, because an .if around either one breaks the
* kit's parameters. The copy is unpowered in the first run, and still makes it about 1.5
* times as long.
.param speed=1 period={50n*(4-3*speed)}
.param copy=0 code=3

.csparam period={period}
.csparam supply_v={vdd}

* WHOLE MODULATOR
* Zero input: both pins at VDD/2 through the source's 1 kOhm.
vsigp sigp 0 {vdd/2}
vsign sign 0 {vdd/2}
vstart startsrc 0 pwl(0 0 {10n+12.4*period} 0 {10.2n+12.4*period} {vdd})
rstart startsrc cal_start 1k
.include modulator_harness.inc

* STOP MARKER
* Rises well inside the tuning, so that only the release into step A stops the run.
varm arm 0 pwl(0 0 {10n+40*period} 0 {10.2n+40*period} 1)

* COPY: SUPPLIES, REFERENCE AND CONTROLS
vkvdd kvdd 0 {copy*vdd}
vkvss kvss 0 0
ikiref kvdd kiref {copy*10u}
rkiref kvdd kiref 10meg
vkspeed kspeedsrc 0 {copy*speed*vdd}
rkspeed kspeedsrc kspeed 1k
vkt2 kt2 0 {copy*vdd*floor(code/4)}
vkt1 kt1 0 {copy*vdd*(floor(code/2)-2*floor(code/4))}
vkt0 kt0 0 {copy*vdd*(code-2*floor(code/2))}
vkreset kresetsrc 0 pwl(0 {copy*vdd} {period} {copy*vdd} {period+0.2n} 0)
rkreset kresetsrc krst1 1k

* COPY: ZERO INPUT
vksigp ksigp 0 {copy*vdd/2}
vksign ksign 0 {copy*vdd/2}
rksigp ksigp kinp 1k
rksign ksign kinn 1k

* COPY: DAC CODE 0
* Every cell into kvgp (level -7), and the direct path at the same static bits.
vks2p ks2p 0 0
vks2n ks2n 0 {copy*vdd}
vks1p ks1p 0 0
vks1n ks1n 0 {copy*vdd}
vks0p ks0p 0 0
vks0n ks0n 0 {copy*vdd}

* COPY: BLOCKS
* The 3x bank follows SPEED as in normal operation, and the tuning capacitor is off. The
* summer's two integrator 2 inputs are joined, which loads it differentially as integrator 2
* in reset does. The second OTA's bias leg ends in a diode like the one inside the OTA.
xkbias kvdd kvss kiref kspeed kvbp kvbpc kib1 kib2 keedac_bias
xkib2load kib2 kib2 kvss kvss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xkint1 kvdd kvss kinp kinn kvgp kvgn ko1p ko1n kvcm kib1 kspeed kspeed 0 krst1 kt2 kt1 kt0 kvgp kvgn kcm1 kcm1 keedac_int1
xksummer kvss ko1p ko1n ko2 ko2 ks2n ks2p ks1n ks1p ks0n ks0p ksump ksumn keedac_summer
xkladder kvdd kvss ktn3 ktn2 ktn1 kvcm ktp1 ktp2 ktp3 keedac_ladder
xkdac kvdd kvss kvbp kvbpc ks2p ks2n ks1p ks1n ks0p ks0n kvgp kvgn keedac_dac

* COPY: START
* Held near mid-rail for the operating point only: with the reset switch closed, integrator 1
* also has a solution with its OTA off and both outputs at VSS, which the solver otherwise finds.
.ic v(kvgp)={copy*vdd/2} v(kvgn)={copy*vdd/2} v(ko1p)={copy*vdd/2} v(ko1n)={copy*vdd/2}

* COPY: WIRE
ckwvgp kvgp kvss 10f
ckwvgn kvgn kvss 10f
ckwo1p ko1p kvss 10f
ckwo1n ko1n kvss 10f
ckwo2 ko2 kvss 10f
ckwvcm kvcm kvss 20f

.control
set num_threads=1

* WHOLE MODULATOR
* The step scales with the clock period: 1 ns and 2 ns at 20 MHz. A tuning takes about
* 100 cycles; the run is cut at 215 cycles if the integrators never leave reset.
let half = supply_v/2
let tstep = period/50
let tmax = period/25
let tstop = 10n + 215*period
save v(xdut.trim2) v(xdut.trim1) v(xdut.trim0) v(cal_busy) v(xdut.rst2) v(arm) v(xdut.o1p) v(xdut.o1n)
save v(xdut.sump) v(xdut.sumn) v(xdut.vcm)
stop when v(xdut.rst2) lt $&half when v(arm) gt 0.5
tran $&tstep $&tstop 0 $&tmax
let t_last = time[length(time)-1]
let period_ns = period*1e9
print period_ns

* CODE
* Read half a cycle before the release, 3.5 cycles after the trim was set.
meas tran busy_rise when v(cal_busy)=$&half rise=1
let t_read = t_last - period/2
meas tran trim2_v find v(xdut.trim2) at=$&t_read
meas tran trim1_v find v(xdut.trim1) at=$&t_read
meas tran trim0_v find v(xdut.trim0) at=$&t_read
meas tran busy_v find v(cal_busy) at=$&t_read
let int1 = abs(v(xdut.o1p) - v(xdut.o1n))
meas tran tuning_int1_peak_v max int1 from=$&busy_rise to=$&t_last
let tuning_cycles = (t_last - busy_rise)/period

* The comparators' thresholds scale with the summer's common mode against the ladder's.
let summer_cm = (v(xdut.sump) + v(xdut.sumn))/2 - v(xdut.vcm)
meas tran summer_cm_v avg summer_cm from=$&busy_rise to=$&t_last
let summer_cm_mv = summer_cm_v*1e3
print tuning_cycles tuning_int1_peak_v summer_cm_mv

if t_last gt tstop - period
  echo "tuning failed: the integrators never left reset after CAL_START"
else
  if busy_v lt half
    echo "tuning failed: the ramp timed out and calibration ended"
  else
    let code = 4*(trim2_v gt half) + 2*(trim1_v gt half) + (trim0_v gt half)
    print code

    * INTEGRATOR 1 AT THE CODE
    delete all
    alterparam copy = 1
    alterparam code = $&code
    reset
    let tstep = period/500
    let tmax = period/250
    let tstop = 1.8*period
    save v(ksump) v(ksumn) v(ktp3) v(ktn3)
    tran $&tstep $&tstop 0 $&tmax
    let summer = v(ksump) - v(ksumn)
    let ladder_step = (v(ktp3) - v(ktn3))/3
    wrdata ramp.txt summer ladder_step
  end
end
.endc
