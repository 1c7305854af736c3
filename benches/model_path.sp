Keedac DAC timing and direct path: retiming latches into the DAC and the summer, quantizer load, 20 MHz
.include ../cells/keedac_bias.spice
.include ../cells/keedac_retime.spice
.include ../cells/keedac_dac.spice
.include ../cells/keedac_summer.spice
.include ../cells/keedac_ladder.spice
.include ../cells/keedac_comparator.spice
.include ../cells/keedac_quantizer.spice
.param period=50n
* Gear integration, because the trapezoidal rule rings in the current of the sources that hold the
* virtual grounds unless the step is held to 20 ps, which made the run about eight times as long.
.option method=gear

.csparam period={period}
.csparam supply_v={vdd}

* SUPPLY, CLOCK AND REFERENCE
* Rising edges at 10 ns + k x period with 200 ps edges, as in the modulator harness
vdd vdd 0 {vdd}
vclock clocksrc 0 pulse(0 {vdd} 10n 200p 200p {period/2-200p} {period})
rclock clocksrc clk 50
iref vdd iref 10u
rref vdd iref 10meg
vspeed speed 0 {vdd}
xbias vdd 0 iref speed vbp vbpc ib1 ib2 keedac_bias
rib1 ib1 0 1
rib2 ib2 0 1

* BITS FROM THE LOGIC
* Valid 3 ns after a rising edge: code 0, then code 7 from edge 2, then code 0 from edge 4. The
* latches pass each code on at the next falling edge.
vbits bitsrc 0 pwl(0 0 {10n+2*period+3n} 0 {10.2n+2*period+3n} {vdd} {10n+4*period+3n} {vdd} {10.2n+4*period+3n} 0)
rd2 bitsrc d2 1k
rd1 bitsrc d1 1k
rd0 bitsrc d0 1k
xretime vdd 0 clk d2 d1 d0 s2p s2n s1p s1n s0p s0n keedac_retime

* DAC INTO THE VIRTUAL GROUNDS
* Held at mid-rail, where integrator 1 holds them; a high bit steers its cell into vgn.
vvgp vgp 0 {vdd/2}
vvgn vgn 0 {vdd/2}
xdac vdd 0 vbp vbpc s2p s2n s1p s1n s0p s0n vgp vgn keedac_dac

* SUMMER
* Integrator outputs held at mid-rail through 100 ohm, the closed-loop output resistance of the OTAs
vmid mid 0 {vdd/2}
ra1p mid a1p 100
ra1n mid a1n 100
ra2p mid a2p 100
ra2n mid a2n 100
xsummer 0 a1p a1n a2p a2n s2n s2p s1n s1p s0n s0p sump sumn keedac_summer

* QUANTIZER AND LOGIC LOAD
xq vdd 0 clk sump sumn vcm th0 th1 th2 th3 th4 th5 th6 keedac_quantizer
cl0 th0 0 5f
cl1 th1 0 5f
cl2 th2 0 5f
cl3 th3 0 5f
cl4 th4 0 5f
cl5 th5 0 5f
cl6 th6 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let tstop = 10n + 6.5*period
save v(clk) v(sump) v(sumn) v(s2p) v(s2n) v(s1p) v(s1n) v(s0p) v(s0n) i(vvgp) i(vvgn) v(xq.tp3) v(xq.tn3)
tran 10p $&tstop 0 0.2n
print period supply_v
let dac = i(vvgn) - i(vvgp)
let summer = v(sump) - v(sumn)
let drive2 = v(s2p) - v(s2n)
let drive1 = v(s1p) - v(s1n)
let drive0 = v(s0p) - v(s0n)
let unit = (v(xq.tp3) - v(xq.tn3))/6
wrdata path.txt v(clk) dac summer drive2 drive1 drive0 unit
.endc
.end
