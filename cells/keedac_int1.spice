.subckt keedac_int1 VDD VSS INP INN VGP VGN OUTP OUTN VCM IBIAS SPEED BANK_N TUNE RST T2 T1 T0 GP GN CMS CMG

* INPUT RESISTORS
xrinp0 INP rinp_1 VSS sky130_fd_pr__res_high_po_0p35 l=8.968 $ eight segments of 9.9k: 79 kOhm per side, full scale 0.70 V with 1.25 uA units
xrinp1 rinp_1 rinp_2 VSS sky130_fd_pr__res_high_po_0p35 l=8.968
xrinp2 rinp_2 rinp_3 VSS sky130_fd_pr__res_high_po_0p35 l=8.968
xrinp3 rinp_3 rinp_4 VSS sky130_fd_pr__res_high_po_0p35 l=8.968
xrinp4 rinp_4 rinp_5 VSS sky130_fd_pr__res_high_po_0p35 l=8.968
xrinp5 rinp_5 rinp_6 VSS sky130_fd_pr__res_high_po_0p35 l=8.968
xrinp6 rinp_6 rinp_7 VSS sky130_fd_pr__res_high_po_0p35 l=8.968
xrinp7 rinp_7 VGP VSS sky130_fd_pr__res_high_po_0p35 l=8.968
xrinn0 INN rinn_1 VSS sky130_fd_pr__res_high_po_0p35 l=8.968
xrinn1 rinn_1 rinn_2 VSS sky130_fd_pr__res_high_po_0p35 l=8.968
xrinn2 rinn_2 rinn_3 VSS sky130_fd_pr__res_high_po_0p35 l=8.968
xrinn3 rinn_3 rinn_4 VSS sky130_fd_pr__res_high_po_0p35 l=8.968
xrinn4 rinn_4 rinn_5 VSS sky130_fd_pr__res_high_po_0p35 l=8.968
xrinn5 rinn_5 rinn_6 VSS sky130_fd_pr__res_high_po_0p35 l=8.968
xrinn6 rinn_6 rinn_7 VSS sky130_fd_pr__res_high_po_0p35 l=8.968
xrinn7 rinn_7 VGN VSS sky130_fd_pr__res_high_po_0p35 l=8.968

* LOGIC
xminvbankp bank BANK_N VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverters for the local complements
xminvbankn bank BANK_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xminvtunep tuneb TUNE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xminvtunen tuneb TUNE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xminvrstp rstb RST VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xminvrstn rstb RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xminvt0p tb0 T0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xminvt0n tb0 T0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xminvt1p tb1 T1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xminvt1n tb1 T1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xminvt2p tb2 T2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xminvt2n tb2 T2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* OTA
* GP, GN and CMS, CMG are joined outside the cell, so that a loop-gain testbench can open the loops there.
xota VDD VSS GP GN OUTP OUTN VCM IBIAS SPEED CMS CMG keedac_ota

* C1 P SIDE, 1X BANK
xc1fixp VGP OUTN sky130_fd_pr__cap_mim_m3_1 w=15.53 l=15.53
cc1fixpbottom OUTN VSS 9.84f
xmtrim0pn VGP T0 t0p VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt transmission gates, width scaled with the binary trim capacitor
xmtrim0pp VGP tb0 t0p VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc1trim0p t0p OUTN sky130_fd_pr__cap_mim_m3_1 w=4.09 l=4.09
cc1trim0pbottom OUTN VSS 0.72f
xmtrim1pn VGP T1 t1p VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmtrim1pp VGP tb1 t1p VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xc1trim1p t1p OUTN sky130_fd_pr__cap_mim_m3_1 w=5.85 l=5.85
cc1trim1pbottom OUTN VSS 1.44f
xmtrim2pn VGP T2 t2p VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmtrim2pp VGP tb2 t2p VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xc1trim2p t2p OUTN sky130_fd_pr__cap_mim_m3_1 w=8.34 l=8.34
cc1trim2pbottom OUTN VSS 2.88f
* C1 P SIDE, 3X BANK
* Two switches in series with their middle held at VCM while the bank is open: a single open
* switch passed about 10 nA between the virtual ground and the bank, whose node follows the output.
xmbankpn VGP bank bankmp VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 ad=23.2 as=23.2 pd=160.6 ps=160.6 $ lvt, wide: the 3x bank carries the whole integrating current at SPEED low
xmbankpp VGP BANK_N bankmp VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.6 ps=160.6
xmbankbpn bankmp bank bankp VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 ad=23.2 as=23.2 pd=160.6 ps=160.6
xmbankbpp bankmp BANK_N bankp VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.6 ps=160.6
xmbanksp bankmp BANK_N VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the middle of the open switch at VCM, so the floating bank leaks nothing into the virtual ground
xc3fixp bankp OUTN sky130_fd_pr__cap_mim_m3_1 w=27.02 l=27.02
cc3fixpbottom OUTN VSS 29.5f
xmtrim30pn bankp T0 t30p VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmtrim30pp bankp tb0 t30p VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xc3trim0p t30p OUTN sky130_fd_pr__cap_mim_m3_1 w=7.20 l=7.20
cc3trim0pbottom OUTN VSS 2.16f
xmtrim31pn bankp T1 t31p VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmtrim31pp bankp tb1 t31p VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xc3trim1p t31p OUTN sky130_fd_pr__cap_mim_m3_1 w=10.24 l=10.24
cc3trim1pbottom OUTN VSS 4.32f
xmtrim32pn bankp T2 t32p VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmtrim32pp bankp tb2 t32p VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
xc3trim2p t32p OUTN sky130_fd_pr__cap_mim_m3_1 w=14.55 l=14.55
cc3trim2pbottom OUTN VSS 8.64f
* C1 P SIDE, TUNING CAPACITOR
* Twelve units drawn 4.9% above three times the code-3 banks. At exactly 3x the SPEED low tuning
* ramp was only 3.86 times slower than the loop's at every corner instead of 4 (model bench,
* tune_c_ratio_5m), and the tuning chose codes up to one step high. Gates on both plates leave no
* bottom plate on the output outside tuning.
xmtunevpn VGP TUNE tunevp VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt transmission gates; their resistance only shifts the ramp, not its slope
xmtunevpp VGP tuneb tunevp VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xctunep0 tunevp tuneop sky130_fd_pr__cap_mim_m3_1 w=21.30 l=14.51
xctunep1 tunevp tuneop sky130_fd_pr__cap_mim_m3_1 w=21.30 l=14.51
xctunep2 tunevp tuneop sky130_fd_pr__cap_mim_m3_1 w=21.30 l=14.51
xctunep3 tunevp tuneop sky130_fd_pr__cap_mim_m3_1 w=21.30 l=14.51
xctunep4 tunevp tuneop sky130_fd_pr__cap_mim_m3_1 w=21.30 l=14.51
xctunep5 tunevp tuneop sky130_fd_pr__cap_mim_m3_1 w=21.30 l=14.51
xctunep6 tunevp tuneop sky130_fd_pr__cap_mim_m3_1 w=21.30 l=14.51
xctunep7 tunevp tuneop sky130_fd_pr__cap_mim_m3_1 w=21.30 l=14.51
xctunep8 tunevp tuneop sky130_fd_pr__cap_mim_m3_1 w=21.30 l=14.51
xctunep9 tunevp tuneop sky130_fd_pr__cap_mim_m3_1 w=21.30 l=14.51
xctunep10 tunevp tuneop sky130_fd_pr__cap_mim_m3_1 w=21.30 l=14.51
xctunep11 tunevp tuneop sky130_fd_pr__cap_mim_m3_1 w=21.30 l=14.51
cctunepbottom tuneop VSS 150f
xmtuneopn tuneop TUNE OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmtuneopp tuneop tuneb OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
* RESET P SIDE
xmrstpn VGP RST OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt reset gate at mid-rail
xmrstpp VGP rstb OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* C1 N SIDE, 1X BANK
xc1fixn VGN OUTP sky130_fd_pr__cap_mim_m3_1 w=15.53 l=15.53
cc1fixnbottom OUTP VSS 9.84f
xmtrim0nn VGN T0 t0n VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtrim0np VGN tb0 t0n VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc1trim0n t0n OUTP sky130_fd_pr__cap_mim_m3_1 w=4.09 l=4.09
cc1trim0nbottom OUTP VSS 0.72f
xmtrim1nn VGN T1 t1n VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmtrim1np VGN tb1 t1n VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xc1trim1n t1n OUTP sky130_fd_pr__cap_mim_m3_1 w=5.85 l=5.85
cc1trim1nbottom OUTP VSS 1.44f
xmtrim2nn VGN T2 t2n VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmtrim2np VGN tb2 t2n VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xc1trim2n t2n OUTP sky130_fd_pr__cap_mim_m3_1 w=8.34 l=8.34
cc1trim2nbottom OUTP VSS 2.88f
* C1 N SIDE, 3X BANK
xmbanknn VGN bank bankmn VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 ad=23.2 as=23.2 pd=160.6 ps=160.6
xmbanknp VGN BANK_N bankmn VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.6 ps=160.6
xmbankbnn bankmn bank bankn VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 ad=23.2 as=23.2 pd=160.6 ps=160.6
xmbankbnp bankmn BANK_N bankn VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.6 ps=160.6
xmbanksn bankmn BANK_N VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc3fixn bankn OUTP sky130_fd_pr__cap_mim_m3_1 w=27.02 l=27.02
cc3fixnbottom OUTP VSS 29.5f
xmtrim30nn bankn T0 t30n VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmtrim30np bankn tb0 t30n VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xc3trim0n t30n OUTP sky130_fd_pr__cap_mim_m3_1 w=7.20 l=7.20
cc3trim0nbottom OUTP VSS 2.16f
xmtrim31nn bankn T1 t31n VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmtrim31np bankn tb1 t31n VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xc3trim1n t31n OUTP sky130_fd_pr__cap_mim_m3_1 w=10.24 l=10.24
cc3trim1nbottom OUTP VSS 4.32f
xmtrim32nn bankn T2 t32n VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmtrim32np bankn tb2 t32n VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
xc3trim2n t32n OUTP sky130_fd_pr__cap_mim_m3_1 w=14.55 l=14.55
cc3trim2nbottom OUTP VSS 8.64f
* C1 N SIDE, TUNING CAPACITOR
xmtunevnn VGN TUNE tunevn VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmtunevnp VGN tuneb tunevn VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xctunen0 tunevn tuneon sky130_fd_pr__cap_mim_m3_1 w=21.30 l=14.51
xctunen1 tunevn tuneon sky130_fd_pr__cap_mim_m3_1 w=21.30 l=14.51
xctunen2 tunevn tuneon sky130_fd_pr__cap_mim_m3_1 w=21.30 l=14.51
xctunen3 tunevn tuneon sky130_fd_pr__cap_mim_m3_1 w=21.30 l=14.51
xctunen4 tunevn tuneon sky130_fd_pr__cap_mim_m3_1 w=21.30 l=14.51
xctunen5 tunevn tuneon sky130_fd_pr__cap_mim_m3_1 w=21.30 l=14.51
xctunen6 tunevn tuneon sky130_fd_pr__cap_mim_m3_1 w=21.30 l=14.51
xctunen7 tunevn tuneon sky130_fd_pr__cap_mim_m3_1 w=21.30 l=14.51
xctunen8 tunevn tuneon sky130_fd_pr__cap_mim_m3_1 w=21.30 l=14.51
xctunen9 tunevn tuneon sky130_fd_pr__cap_mim_m3_1 w=21.30 l=14.51
xctunen10 tunevn tuneon sky130_fd_pr__cap_mim_m3_1 w=21.30 l=14.51
xctunen11 tunevn tuneon sky130_fd_pr__cap_mim_m3_1 w=21.30 l=14.51
cctunenbottom tuneon VSS 150f
xmtuneonn tuneon TUNE OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmtuneonp tuneon tuneb OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
* RESET N SIDE
xmrstnn VGN RST OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrstnp VGN rstb OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* WIRING
cwvgp VGP VSS 10f
cwvgn VGN VSS 10f
cwoutp OUTP VSS 15f
cwoutn OUTN VSS 15f

.ends keedac_int1
