Keedac integrator 1 offset of one mismatch draw, referred to the modulator input
.include ../cells/keedac_bias.spice
.include ../cells/keedac_ota.spice
.include ../cells/keedac_dac.spice
.include ../cells/keedac_int1.spice
.param speed=1

* The yield bench runs this deck once a draw. It is integrator_offset.sp without integrator 2, whose
* offset the model does not use, and takes about 60% of its CPU time at slow_cold (1.5 s a draw).
* Every other device keeps its place, so a seed draws the same mismatch and the figures agree with
* those of integrator_offset.sp to 1e-7 mV.

* SUPPLIES AND LOGIC
vddbias vddb 0 {vdd}
vddint vddi 0 {vdd}
vdddac vddd 0 {vdd}
vspeed speed 0 {speed*vdd}
vrst rst 0 0
vcal cal 0 0
vt2 t2 0 0
vt1 t1 0 {vdd}
vt0 t0 0 {vdd}

* REFERENCE AND BIAS
iref vddb iref 10u
rref vddb iref 10meg
xbias vddb 0 iref speed vbp vbpc ib1 ib2 keedac_bias

* COMMON-MODE REFERENCE
vddbench vddl 0 {vdd}
rvcmhigh vddl vcm 100k
rvcmlow vcm 0 100k
cvcm vcm 0 20p

* INTEGRATOR 1
* Input pins through the source's 1 kOhm, common mode VDD/2
vinp sp 0 {vdd/2}
vinn sn 0 {vdd/2}
rsp sp inp 1k
rsn sn inn 1k
xint1 vddi 0 inp inn vgp vgn outp outn vcm ib1 speed speed 0 rst t2 t1 t0 vgp vgn cms cms keedac_int1

* DAC bits, MSB cell into VGP and the lower cells into VGN, then the reverse. The loop's mean code at
* zero input alternates the two, and their differential currents cancel whatever the cells' mismatch.
vs2p s2p 0 0
vs2n s2n 0 {vdd}
vs1p s1p 0 {vdd}
vs1n s1n 0 0
vs0p s0p 0 {vdd}
vs0n s0n 0 0
xdac vddd 0 vbp vbpc s2p s2n s1p s1n s0p s0n vgp vgn keedac_dac

* Summer branch and R2 of integrator 2
rsump outp sump 14k
rsumn outn sumn 14k
rsumhighp vddl sump 12k
rsumlowp sump 0 12k
rsumhighn vddl sumn 12k
rsumlown sumn 0 12k
rr2p outp vcm 98k
rr2n outn vcm 98k

* Bias output of integrator 2
rib2 ib2 0 1

* DIFFERENTIAL SERVOS
* An integrator has no DC feedback of its own. The servo sinks 1 mA/V of the output difference from
* one virtual ground and sources it into the other. That holds the output difference within a few mV,
* so the OTA's input is within a few uV of its offset.
gservo1p vgp 0 outp outn 1m
gservo1n 0 vgn outp outn 1m

.control
set num_threads=1
* Vectors made before the first analysis outlive it.
let servo = vector(2)
let offset = vector(2)
let high = vector(1)

op
let high[0] = v(vddb)
let servo[0] = 1m * (v(outp) - v(outn))
let offset[0] = v(vgp) - v(vgn)
* Each input path, source included, from the pins' voltage over the source resistor's current
let pathp = (v(sp) - v(vgp)) / ((v(sp) - v(inp)) / 1k)
let pathn = (v(sn) - v(vgn)) / ((v(sn) - v(inn)) / 1k)
let input_kohm = 1e-3 * (pathp + pathn) / 2
let siemens = (1 / pathp + 1 / pathn) / 2
set siemens = "$&siemens"
set input_kohm = "$&input_kohm"

alter vs2p dc = $&high
alter vs2n dc = 0
alter vs1p dc = 0
alter vs1n dc = $&high
alter vs0p dc = 0
alter vs0n dc = $&high
op
let servo[1] = 1m * (v(outp) - v(outn))
let offset[1] = v(vgp) - v(vgn)

* OTA offset: the input difference that leaves the output difference at zero, as the mean of
* the two patterns, which cancels the servo's residual
let ota1_offset_mv = 1000 * mean(offset)

* The servo's current flows out of one virtual ground and into the other, so the differential
* current it supplies is twice its value. The input cancels the mean through both paths in parallel.
let input_offset_mv = -1000 * 2 * mean(servo) / $siemens
let dac_unit_ua = 1e6 * abs(servo[0] - servo[1])
let input_kohm = $input_kohm
print ota1_offset_mv input_offset_mv dac_unit_ua input_kohm
.endc
.end
