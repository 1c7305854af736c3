int1 loop gain, differential and common mode, and closed-loop lag
.include ../cells/keedac_bias.spice
.include ../cells/keedac_ota.spice
.include ../cells/keedac_dac.spice
.include ../cells/keedac_int1.spice
.param vdd=1.8
.param speed=1

* SUPPLIES AND LOGIC
vddbias vddb 0 {vdd}
vddint vddi 0 {vdd}
vdddac vddd 0 {vdd}
vspeed speed 0 {speed*vdd}
vrst rst 0 0
vt2 t2 0 0
vt1 t1 0 {vdd}
vt0 t0 0 {vdd}

* REFERENCE AND BIAS
iref vddb iref 10u
rref vddb iref 10meg
xbias vddb 0 iref speed vbp vbpc ib1 ib2 keedac_bias
* The second OTA's bias leg ends in a diode like the one inside the OTA.
xib2load ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* COMMON-MODE REFERENCE
vddbench vddl 0 {vdd}
rvcmhigh vddl vcm 100k
rvcmlow vcm 0 100k
cvcm vcm 0 20p

* INPUT THROUGH THE SOURCE RESISTANCE
vinp sp 0 dc {vdd/2} ac 0
vinn sn 0 dc {vdd/2} ac 0
rsp sp inp 1k
rsn sn inn 1k

* DAC AT THE VIRTUAL GROUNDS
* Code 4: the MSB cell drives VGP, the two lower cells drive VGN.
xdac vddd 0 vbp vbpc 0 vddd vddd 0 vddd 0 vgp vgn keedac_dac

* DIFFERENTIAL DC SERVO
* The integrator has no DC feedback of its own, so this servo holds its differential output at zero
* against the DAC's one unit of differential current. Its pole is far below the lowest analysis frequency.
eservo servoin 0 outp outn 1
rservo servoin servo 1g
cservo servo 0 1
gservop vgp 0 servo 0 100u
gservon 0 vgn servo 0 100u

* INTEGRATOR
xint1 vddi 0 inp inn vgp vgn outp outn vcm ib1 speed speed 0 rst t2 t1 t0 gp gn cms cmg keedac_int1

* LOADS
rsump outp sump 14k
rsumn outn sumn 14k
rsumhighp vddl sump 12k
rsumlowp sump 0 12k
rsumhighn vddl sumn 12k
rsumlown sumn 0 12k
rr2p outp vcm 98k
rr2n outn vcm 98k

* LOOP INJECTION
* The probes open the loops at the ports that the modulator joins.
vloopp vgp gp dc 0
vloopn vgn gn dc 0
vcmloop cms cmg dc 0
iinjp 0 gp dc 0 ac 0
iinjn 0 gn dc 0 ac 0
iinjcm 0 cmg dc 0 ac 0

.control
set num_threads=1
op
let f_low = 0.25e6 + 0.75e6*v(speed)/v(vddb)
let f_high = 5*f_low
set f_low = "$&f_low"
set f_high = "$&f_high"
let power_bias_uw = -1e6*v(vddb)*i(vddbias) - 1e6*v(vddb)*10e-6
let power_ota1_uw = -1e6*v(vddi)*i(vddint)
print power_bias_uw power_ota1_uw
let vg_v = v(vgp)
let out_cm_v = (v(outp) + v(outn))/2
let tail_v = v(xint1.xota.tail)
print vg_v out_cm_v tail_v

save vgp vgn gp gn vloopp#branch vloopn#branch cms cmg vcmloop#branch outp outn sp sn

* differential, voltage injection
alter @vloopp[acmag] = 1
alter @vloopn[acmag] = 1
alter @vloopn[acphase] = 180
ac dec 40 1e3 10e9
alter @vloopp[acmag] = 0
alter @vloopn[acmag] = 0

* differential, current injection
alter @iinjp[acmag] = 1
alter @iinjn[acmag] = 1
alter @iinjn[acphase] = 180
ac dec 40 1e3 10e9
alter @iinjp[acmag] = 0
alter @iinjn[acmag] = 0

* common mode, voltage injection
alter @vcmloop[acmag] = 1
ac dec 40 1e3 10e9
alter @vcmloop[acmag] = 0

* common mode, current injection
alter @iinjcm[acmag] = 1
ac dec 40 1e3 10e9
alter @iinjcm[acmag] = 0

* closed loop from the input pins
alter @vinp[acmag] = 0.5
alter @vinn[acmag] = 0.5
alter @vinn[acphase] = 180
ac dec 40 1e3 10e9

* Tian's loop gain: T = (Tv Ti - 1) / (Tv + Ti + 2)
let tv = -(ac1.v(vgp) - ac1.v(vgn)) / (ac1.v(gp) - ac1.v(gn))
let iret = ac2.i(vloopp) - ac2.i(vloopn)
let ti = -iret / (2 + iret)
let tdm = (tv*ti - 1) / (tv + ti + 2)
let tv = -ac3.v(cms) / ac3.v(cmg)
let iret = ac4.i(vcmloop)
let ti = -iret / (1 + iret)
let tcm = (tv*ti - 1) / (tv + ti + 2)

let tdm_mag = mag(tdm)
let tdm_ph = 180/pi*cph(tdm)
let tcm_mag = mag(tcm)
let tcm_ph = 180/pi*cph(tcm)
meas ac ugf_dm when tdm_mag=1 fall=last
meas ac phase_dm find tdm_ph at=$&ugf_dm
meas ac ugf_cm when tcm_mag=1 fall=last
meas ac phase_cm find tcm_ph at=$&ugf_cm

* phase at crossover taken into (-360, 0], since the unwrapped phase can carry a whole turn
let ota = (ac1.v(outp) - ac1.v(outn)) / (ac1.v(gp) - ac1.v(gn))
let ota_db = db(ota)
meas ac ota_gain_db find ota_db at=1e3
let pm_deg = 180 + phase_dm - 360*ceil(phase_dm/360)
let ugf_mhz = ugf_dm/1e6
print pm_deg ugf_mhz
let pm_deg = 180 + phase_cm - 360*ceil(phase_cm/360)
let ugf_mhz = ugf_cm/1e6
print pm_deg ugf_mhz

* closed-loop lag against an ideal integrator
* The excess phase is e = wl/w - w tau at two frequencies, so the leak of the finite DC gain (wl) drops out.
let h = (v(outp) - v(outn)) / (v(sp) - v(sn))
let h_ph = 180/pi*cph(h)
meas ac h_phase_low find h_ph at=$f_low
meas ac h_phase_high find h_ph at=$f_high
let w_low = 2*pi*$f_low
let w_high = 2*pi*$f_high
let e_low = (h_phase_low + 90)*pi/180
let e_high = (h_phase_high + 90)*pi/180
let lag_ns = 1e9*(e_low*w_low - e_high*w_high)/(w_high^2 - w_low^2)
print lag_ns
.endc
.end
