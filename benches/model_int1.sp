Keedac integrator 1 for the model: OTA gain, differential loop gain and in-circuit time constant
.include ../cells/keedac_bias.spice
.include ../cells/keedac_ota.spice
.include ../cells/keedac_dac.spice
.include ../cells/keedac_int1.spice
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
xint1 vddi 0 inp inn vgp vgn outp outn vcm ib1 speed speed 0 rst t2 t1 t0 gp gn cm cm keedac_int1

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
save vgp vgn gp gn vloopp#branch vloopn#branch outp outn sp sn inp inn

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
let tdm_mag = mag(tdm)
meas ac ugf_hz when tdm_mag=1 fall=last

let ota = (ac1.v(outp) - ac1.v(outn)) / (ac1.v(gp) - ac1.v(gn))
let ota_db = db(ota)
meas ac dc_gain_db find ota_db at=1e3

* TIME CONSTANT AND INPUT PATH
* tau is taken from the pins' side of the source's 1 kOhm, where the gain is 1/(w tau) well
* inside the loop's bandwidth. The input path runs from the pins to the virtual grounds, source
* included; the virtual grounds are subtracted because the OTA's finite gain moves them at 1 kHz.
let h_mag = mag((v(outp) - v(outn)) / (v(sp) - v(sn)))
meas ac h_low find h_mag at=$f_low
let tau_s = 1/(2*pi*$f_low*h_low)
let path = (v(sp) - v(vgp) - v(sn) + v(vgn)) / ((v(sp) - v(inp) - v(sn) + v(inn))/1k)
let path_ohm = real(path)
meas ac input_ohm find path_ohm at=1e3
print tau_s
.endc
.end
