.subckt keedac_dac_core VDD VBP VBPC S2P S2N S1P S1N S0P S0N IOP ION

* CELL 2, 4 UNITS
xrd2u0a VDD nd2u0_1 VDD sky130_fd_pr__res_high_po_0p35 l=48.26 $ four segments of 50k: 0.25 V of degeneration, the source's noise falls by (1 + gm R)^2 = 20
xrd2u0b nd2u0_1 nd2u0_2 VDD sky130_fd_pr__res_high_po_0p35 l=48.26
xrd2u0c nd2u0_2 nd2u0_3 VDD sky130_fd_pr__res_high_po_0p35 l=48.26
xrd2u0d nd2u0_3 nd2u0 VDD sky130_fd_pr__res_high_po_0p35 l=48.26
xsb2u0 nsb2u0 VBP nd2u0 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ gm/ID 14 at 0.16 uA/um: lvt keeps VBP 0.5 V above VSS at slow_cold under the 0.25 V drop
xcb2u0 ncb2u0 VBPC nsb2u0 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.580 as=0.580 pd=4.58 ps=4.58 $ lvt, gm/ID 14 at L=0.5: 0.27 V of VSD left at slow_cold with the output 70 mV below VDD/2
xpb2u0 IOP S2P ncb2u0 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ lvt: conducts at mid-rail with body at VDD, 1.62 V and -40 C
xnb2u0 ION S2N ncb2u0 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.290 as=0.290 pd=2.58 ps=2.58
xrd2u1a VDD nd2u1_1 VDD sky130_fd_pr__res_high_po_0p35 l=48.26
xrd2u1b nd2u1_1 nd2u1_2 VDD sky130_fd_pr__res_high_po_0p35 l=48.26
xrd2u1c nd2u1_2 nd2u1_3 VDD sky130_fd_pr__res_high_po_0p35 l=48.26
xrd2u1d nd2u1_3 nd2u1 VDD sky130_fd_pr__res_high_po_0p35 l=48.26
xsb2u1 nsb2u1 VBP nd2u1 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcb2u1 ncb2u1 VBPC nsb2u1 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.580 as=0.580 pd=4.58 ps=4.58
xpb2u1 IOP S2P ncb2u1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.290 as=0.290 pd=2.58 ps=2.58
xnb2u1 ION S2N ncb2u1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.290 as=0.290 pd=2.58 ps=2.58
xrd2u2a VDD nd2u2_1 VDD sky130_fd_pr__res_high_po_0p35 l=48.26
xrd2u2b nd2u2_1 nd2u2_2 VDD sky130_fd_pr__res_high_po_0p35 l=48.26
xrd2u2c nd2u2_2 nd2u2_3 VDD sky130_fd_pr__res_high_po_0p35 l=48.26
xrd2u2d nd2u2_3 nd2u2 VDD sky130_fd_pr__res_high_po_0p35 l=48.26
xsb2u2 nsb2u2 VBP nd2u2 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcb2u2 ncb2u2 VBPC nsb2u2 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.580 as=0.580 pd=4.58 ps=4.58
xpb2u2 IOP S2P ncb2u2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.290 as=0.290 pd=2.58 ps=2.58
xnb2u2 ION S2N ncb2u2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.290 as=0.290 pd=2.58 ps=2.58
xrd2u3a VDD nd2u3_1 VDD sky130_fd_pr__res_high_po_0p35 l=48.26
xrd2u3b nd2u3_1 nd2u3_2 VDD sky130_fd_pr__res_high_po_0p35 l=48.26
xrd2u3c nd2u3_2 nd2u3_3 VDD sky130_fd_pr__res_high_po_0p35 l=48.26
xrd2u3d nd2u3_3 nd2u3 VDD sky130_fd_pr__res_high_po_0p35 l=48.26
xsb2u3 nsb2u3 VBP nd2u3 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcb2u3 ncb2u3 VBPC nsb2u3 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.580 as=0.580 pd=4.58 ps=4.58
xpb2u3 IOP S2P ncb2u3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.290 as=0.290 pd=2.58 ps=2.58
xnb2u3 ION S2N ncb2u3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.290 as=0.290 pd=2.58 ps=2.58

* CELL 1, 2 UNITS
xrd1u0a VDD nd1u0_1 VDD sky130_fd_pr__res_high_po_0p35 l=48.26
xrd1u0b nd1u0_1 nd1u0_2 VDD sky130_fd_pr__res_high_po_0p35 l=48.26
xrd1u0c nd1u0_2 nd1u0_3 VDD sky130_fd_pr__res_high_po_0p35 l=48.26
xrd1u0d nd1u0_3 nd1u0 VDD sky130_fd_pr__res_high_po_0p35 l=48.26
xsb1u0 nsb1u0 VBP nd1u0 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcb1u0 ncb1u0 VBPC nsb1u0 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.580 as=0.580 pd=4.58 ps=4.58
xpb1u0 IOP S1P ncb1u0 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.290 as=0.290 pd=2.58 ps=2.58
xnb1u0 ION S1N ncb1u0 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.290 as=0.290 pd=2.58 ps=2.58
xrd1u1a VDD nd1u1_1 VDD sky130_fd_pr__res_high_po_0p35 l=48.26
xrd1u1b nd1u1_1 nd1u1_2 VDD sky130_fd_pr__res_high_po_0p35 l=48.26
xrd1u1c nd1u1_2 nd1u1_3 VDD sky130_fd_pr__res_high_po_0p35 l=48.26
xrd1u1d nd1u1_3 nd1u1 VDD sky130_fd_pr__res_high_po_0p35 l=48.26
xsb1u1 nsb1u1 VBP nd1u1 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcb1u1 ncb1u1 VBPC nsb1u1 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.580 as=0.580 pd=4.58 ps=4.58
xpb1u1 IOP S1P ncb1u1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.290 as=0.290 pd=2.58 ps=2.58
xnb1u1 ION S1N ncb1u1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.290 as=0.290 pd=2.58 ps=2.58

* CELL 0, 1 UNIT
xrd0u0a VDD nd0u0_1 VDD sky130_fd_pr__res_high_po_0p35 l=48.26
xrd0u0b nd0u0_1 nd0u0_2 VDD sky130_fd_pr__res_high_po_0p35 l=48.26
xrd0u0c nd0u0_2 nd0u0_3 VDD sky130_fd_pr__res_high_po_0p35 l=48.26
xrd0u0d nd0u0_3 nd0u0 VDD sky130_fd_pr__res_high_po_0p35 l=48.26
xsb0u0 nsb0u0 VBP nd0u0 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcb0u0 ncb0u0 VBPC nsb0u0 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.580 as=0.580 pd=4.58 ps=4.58
xpb0u0 IOP S0P ncb0u0 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.290 as=0.290 pd=2.58 ps=2.58
xnb0u0 ION S0N ncb0u0 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.290 as=0.290 pd=2.58 ps=2.58

* DUMMY UNIT
* Fills the eighth place of the common-centroid array with every terminal on VDD. The drawn ring of
* dummies around the array is shorted the same way and is not listed.
xrddummya VDD VDD VDD sky130_fd_pr__res_high_po_0p35 l=48.26
xrddummyb VDD VDD VDD sky130_fd_pr__res_high_po_0p35 l=48.26
xrddummyc VDD VDD VDD sky130_fd_pr__res_high_po_0p35 l=48.26
xrddummyd VDD VDD VDD sky130_fd_pr__res_high_po_0p35 l=48.26
xsdummy VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcdummy VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.580 as=0.580 pd=4.58 ps=4.58
xpdummy VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.290 as=0.290 pd=2.58 ps=2.58
xndummy VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.290 as=0.290 pd=2.58 ps=2.58

.ends keedac_dac_core
