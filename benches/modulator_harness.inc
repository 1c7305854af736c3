* SUPPLIES
vvdd vdd 0 {vdd}
vvss vss 0 0

* SOURCE IMPEDANCE
* The testbench drives sigp and sign; the source's 1 kOhm is here.
rsigp sigp inp 1k
rsign sign inn 1k

* CLOCK, REFERENCE AND CONTROLS
* The deck sets speed (1 for 20 MHz, 0 for 5 MHz) and the clock period. Rising edges at
* 10 ns + k x period with 200 ps edges; reset ends at edge 8.
vclock clocksrc 0 pulse(0 {vdd} 10n 200p 200p {period/2-200p} {period})
rclock clocksrc clk 50
iiref vdd iref 10u
riref vdd iref 10meg
vreset resetsrc 0 pwl(0 0 {10n+8*period} 0 {10.2n+8*period} {vdd})
rreset resetsrc rst_n 1k
vspeed speedsrc 0 {speed*vdd}
rspeed speedsrc speed 1k

xdut vdd vss inp inn iref clk speed cal_start rst_n code2 code1 code0
+ word15 word14 word13 word12 word11 word10 word9 word8 word7 word6 word5 word4 word3 word2 word1 word0 cal_busy
+ keedac_modulator
