int1 input-referred noise, .noise at the operating point with the DAC held at code 4
.include ../cells/keedac_bias.spice
.include ../cells/keedac_ota.spice
.include ../cells/keedac_dac.spice
.include ../cells/keedac_int1.spice
.param vdd=1.8
.param speed=1
* ngspice refuses .noise under KLU, so the Sparse solver is named here.
.options sparse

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
* The reference current belongs to the source, so its shunt is noiseless.
iref vddb iref 10u
rref vddb iref 10meg noisy=0
xbias vddb 0 iref speed vbp vbpc ib1 ib2 keedac_bias
xib2load ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* COMMON-MODE REFERENCE
vddbench vddl 0 {vdd}
rvcmhigh vddl vcm 100k
rvcmlow vcm 0 100k
cvcm vcm 0 20p

* DIFFERENTIAL INPUT THROUGH THE SOURCE RESISTANCE
* One source drives both pins, so that ngspice refers the noise to the differential input.
* The source's own 1 kOhm is kept noiseless, because it is not part of the modulator.
vin in 0 dc 0 ac 1
vincm cm 0 {vdd/2}
einp sp cm in 0 0.5
einn sn cm in 0 -0.5
rsp sp inp 1k noisy=0
rsn sn inn 1k noisy=0

* DAC AT CODE 4
* The MSB cell drives VGP and the two lower cells drive VGN.
xdac vddd 0 vbp vbpc 0 vddd vddd 0 vddd 0 vgp vgn keedac_dac

* DIFFERENTIAL DC SERVO
* Holds the output near zero against the DAC's one unit of differential current.
* Its pole is about 1e-10 Hz, so it does not touch the noise band.
eservo servoin 0 outp outn 1
rservo servoin servo 1g noisy=0
cservo servo 0 1
gservop vgp 0 servo 0 100u
gservon 0 vgn servo 0 100u

* INTEGRATOR
xint1 vddi 0 inp inn vgp vgn outp outn vcm ib1 speed speed 0 rst t2 t1 t0 vgp vgn cms cms keedac_int1

* LOADS
rsump outp sump 14k
rsumn outn sumn 14k
rsumhighp vddl sump 12k
rsumlowp sump 0 12k
rsumhighn vddl sumn 12k
rsumlown sumn 0 12k
rr2p outp vcm 98k
rr2n outn vcm 98k

.control
set num_threads=1
op
let band_khz = 156.25 + 468.75*v(speed)/v(vddb)
let out_diff_mv = 1e3*(v(outp) - v(outn))
let vg_v = v(vgp)
print band_khz out_diff_mv vg_v
let band_hz = 1e3*band_khz
set band_hz = "$&band_hz"

* NOISE SPECTRA
* The sweep runs past the band edge, and noise_post.py integrates up to it. ngspice's own inoise_total
* is not used, because it takes each step's gain at its upper end and overstates an integrator's noise.
* The trailing 1 makes ngspice keep every generator's spectrum.
let sweep_stop = 1.1*band_hz
set sweep_stop = "$&sweep_stop"
echo "band_hz = $band_hz" > noise_band.txt
noise v(outp,outn) vin dec 20 1e3 $sweep_stop 1
setplot noise1
set wr_vecnames
set wr_singlescale
wrdata noise_spectra.txt all
.endc
.end
