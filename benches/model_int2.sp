Keedac integrator 2 for the model: OTA gain, differential loop gain and in-circuit time constant
.include ../cells/keedac_bias.spice
.include ../cells/keedac_ota.spice
.include ../cells/keedac_int2.spice
.param speed=1

* SUPPLIES AND LOGIC
vddbias vddb 0 {vdd}
vddint vddi 0 {vdd}
vspeed speed 0 {speed*vdd}
vrst rst 0 0
vcal cal 0 0

* REFERENCE AND BIAS
iref vddb iref 10u
rref vddb iref 10meg
xbias vddb 0 iref speed vbp vbpc ib1 ib2 keedac_bias
* The first OTA's bias leg ends in a diode like the one inside the OTA.
xib1load ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* COMMON-MODE REFERENCE
vddbench vddl 0 {vdd}
rvcmhigh vddl vcm 100k
rvcmlow vcm 0 100k
cvcm vcm 0 20p

* DRIVE FROM THE FIRST INTEGRATOR'S OUTPUTS
vinp sp 0 dc {vdd/2} ac 0
vinn sn 0 dc {vdd/2} ac 0
rsp sp inp 100
rsn sn inn 100

* INTEGRATOR
xint2 vddi 0 inp inn outp outn vcm ib2 speed rst cal vgp vgn gp gn cm cm keedac_int2

* LOADS
rsump outp sump 14.3k
rsumn outn sumn 14.3k
rsumhighp vddl sump 12k
rsumlowp sump 0 12k
rsumhighn vddl sumn 12k
rsumlown sumn 0 12k

* LOOP INJECTION
* The probes open the differential loop at the ports that the modulator joins.
vloopp vgp gp dc 0
vloopn vgn gn dc 0
iinjp 0 gp dc 0 ac 0
iinjn 0 gn dc 0 ac 0

.control
set num_threads=1
op
let f_low = 0.25e6 + 0.75e6*v(speed)/v(vddb)
set f_low = "$&f_low"
save vgp vgn gp gn vloopp#branch vloopn#branch outp outn sp sn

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

* closed loop from the first integrator's outputs
alter @vinp[acmag] = 0.5
alter @vinn[acmag] = 0.5
alter @vinn[acphase] = 180
ac dec 40 1e3 10e9

* Tian's loop gain: T = (Tv Ti - 1) / (Tv + Ti + 2)
let tv = -(ac1.v(vgp) - ac1.v(vgn)) / (ac1.v(gp) - ac1.v(gn))
let iret = ac2.i(vloopp) - ac2.i(vloopn)
let ti = -iret / (2 + iret)
let tdm = (tv*ti - 1) / (tv + ti + 2)
let tdm_mag = mag(tdm)
meas ac ugf_hz when tdm_mag=1 fall=last

let ota = (ac1.v(outp) - ac1.v(outn)) / (ac1.v(gp) - ac1.v(gn))
let ota_db = db(ota)
meas ac dc_gain_db find ota_db at=1e3

* TIME CONSTANT
* From the drive's side of its 100 ohm, where the gain is 1/(w tau) well inside the loop's bandwidth
let h_mag = mag((v(outp) - v(outn)) / (v(sp) - v(sn)))
meas ac h_low find h_mag at=$f_low
let tau_s = 1/(2*pi*$f_low*h_low)
print tau_s
.endc
.end
