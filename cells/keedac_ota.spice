.subckt keedac_ota VDD VSS INP INN OUTP OUTN VCM IBIAS SPEED CMS CMG

* SPEED COMPLEMENT
xmip speedb SPEED VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter for the local complement
xmin speedb SPEED VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* BIAS
xmbias IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 $ IBIAS diode, two units of 4/0.5 at gm/ID 16
xmtail tail IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=6 $ six units: 57 uA, three times IBIAS
xmsinkp OUTP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=18 $ eighteen units: 185 uA, drives 14k of summer load at 0.4 V swing
xmsinkn OUTN IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=18
xmpbsink vpb IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one IBIAS unit, so the fixed loads follow the tails at every corner
xmpb vpb vpb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7.7 l=1 ad=2.233 as=2.233 pd=15.98 ps=15.98 m=2 $ 7.7 um against the loads' 7 um centres the output common mode on VCM

* INPUT STAGE
xm1p xp INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=50 l=0.5 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ lvt, gm/ID 22 at 28 uA: weak inversion for gm, tail above 0.2 V at slow_cold
xm1n xn INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=50 l=0.5 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmloadap xp vpb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=3 $ gm/ID 11 at 14 uA, L=1 for gain, fixed half of the load
xmloadan xn vpb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=3
xmloadbp xp vcmfb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3 $ gm/ID 8.6 at 14 uA, the half that the common-mode loop steers
xmloadbn xn vcmfb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3

* OUTPUT STAGE
xm5p OUTP xp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=72 l=0.5 ad=20.88 as=20.88 pd=144.6 ps=144.6 $ lvt, gm/ID 8.4 at 186 uA
xm5n OUTN xn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=72 l=0.5 ad=20.88 as=20.88 pd=144.6 ps=144.6

* MILLER COMPENSATION
xrzp xp zp VSS sky130_fd_pr__res_high_po_1p41 l=2.480 $ nulling resistor, zero moved beyond the crossover
xccp zp OUTP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ 0.49 pF Miller capacitor for 96 MHz crossover in the integrator
cccpbottom OUTP VSS 10f
xrzn xn zn VSS sky130_fd_pr__res_high_po_1p41 l=2.480
xccn zn OUTN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
cccnbottom OUTN VSS 10f

* EXTRA COMPENSATION FOR SPEED LOW
xrzxp xp zxp VSS sky130_fd_pr__res_high_po_1p41 l=8.475
xccxp zxp cxp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ added at SPEED low, so the crossover follows the quartered bias
cccxpbottom cxp VSS 5f
xmswxnp cxp speedb OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt transmission gate at mid-rail
xmswxpp cxp SPEED OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrzxn xn zxn VSS sky130_fd_pr__res_high_po_1p41 l=8.475
xccxn zxn cxn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
cccxnbottom cxn VSS 5f
xmswxnn cxn speedb OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmswxpn cxn SPEED OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* COMMON-MODE SENSE
xrcmp0 OUTP rcmp_1 VSS sky130_fd_pr__res_high_po_0p35 l=11.539 $ eight segments of a 100k sense string: light load on the outputs
xrcmp1 rcmp_1 rcmp_2 VSS sky130_fd_pr__res_high_po_0p35 l=11.539
xrcmp2 rcmp_2 rcmp_3 VSS sky130_fd_pr__res_high_po_0p35 l=11.539
xrcmp3 rcmp_3 rcmp_4 VSS sky130_fd_pr__res_high_po_0p35 l=11.539
xrcmp4 rcmp_4 rcmp_5 VSS sky130_fd_pr__res_high_po_0p35 l=11.539
xrcmp5 rcmp_5 rcmp_6 VSS sky130_fd_pr__res_high_po_0p35 l=11.539
xrcmp6 rcmp_6 rcmp_7 VSS sky130_fd_pr__res_high_po_0p35 l=11.539
xrcmp7 rcmp_7 CMS VSS sky130_fd_pr__res_high_po_0p35 l=11.539
xrcmn0 OUTN rcmn_1 VSS sky130_fd_pr__res_high_po_0p35 l=11.539
xrcmn1 rcmn_1 rcmn_2 VSS sky130_fd_pr__res_high_po_0p35 l=11.539
xrcmn2 rcmn_2 rcmn_3 VSS sky130_fd_pr__res_high_po_0p35 l=11.539
xrcmn3 rcmn_3 rcmn_4 VSS sky130_fd_pr__res_high_po_0p35 l=11.539
xrcmn4 rcmn_4 rcmn_5 VSS sky130_fd_pr__res_high_po_0p35 l=11.539
xrcmn5 rcmn_5 rcmn_6 VSS sky130_fd_pr__res_high_po_0p35 l=11.539
xrcmn6 rcmn_6 rcmn_7 VSS sky130_fd_pr__res_high_po_0p35 l=11.539
xrcmn7 rcmn_7 CMS VSS sky130_fd_pr__res_high_po_0p35 l=11.539
xccmp OUTP CMS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
cccmpbottom CMS VSS 2f
xccmn OUTN CMS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
cccmnbottom CMS VSS 2f

* COMMON-MODE AMPLIFIER
* CMS and CMG are joined outside the cell, so that a loop-gain testbench can open the common-mode loop there.
xmcmp vcmfb CMG cmtail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt, gm/ID 16 at 10 uA, compares the sensed common mode with VCM
xmcmn cmref VCM cmtail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcmtail cmtail IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
xmcmfb vcmfb vcmfb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 $ units equal to the steered loads, so the 3:2 ratio holds at both speeds
xmcmref cmref cmref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2

* WIRING
cwxp xp VSS 5f
cwxn xn VSS 5f
cwoutp OUTP VSS 10f
cwoutn OUTN VSS 10f
cwcms CMS VSS 3f

.ends keedac_ota
