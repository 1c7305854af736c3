.subckt keedac_bias VDD VSS IREF SPEED VBP VBPC IB1 IB2

* SPEED COMPLEMENT
xmip speedb SPEED VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter for the local complement
xmin speedb SPEED VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* REFERENCE MIRROR
* Units of two 2/8 um in series, 0.31 uA each. The length holds the DAC sink's current within 1% of
* IREF/8 while its drain follows VBP from 0.5 to 1.1 V over the corners.
xmrefa IREF IREF ref_mid VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=32
xmrefb ref_mid IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=32
xmsinkbpa vbpd IREF sinkbp_mid VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 $ sets I_u; its noise moves every DAC cell
xmsinkbpb sinkbp_mid IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
xmsinkbca VBPC IREF sinkbc_mid VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16 $ 5 uA into the cascode-gate diodes
xmsinkbcb sinkbc_mid IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16
xmsinkpa vpm IREF sinkp_mid VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16 $ 5 uA for the OTA legs
xmsinkpb sinkp_mid IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16

* DAC UNIT SOURCE AND CASCODE REPLICA
xrdega VDD ndeg_1 VDD sky130_fd_pr__res_high_po_0p35 l=48.26 $ equal to the DAC unit's degeneration
xrdegb ndeg_1 ndeg_2 VDD sky130_fd_pr__res_high_po_0p35 l=48.26
xrdegc ndeg_2 ndeg_3 VDD sky130_fd_pr__res_high_po_0p35 l=48.26
xrdegd ndeg_3 ndeg VDD sky130_fd_pr__res_high_po_0p35 l=48.26
xmunit nsrc vbpd ndeg VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ equal to the DAC unit
xmcasc vbpd VBPC nsrc VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ equal to the DAC cascode

* DAC GATE FILTER
* 1 MOhm and 20 pF put an 8 kHz pole on VBP, so the mirror's noise stays out of most of the band.
* VBP drives gates only, so the filter carries no DC current. At power-up the DAC current comes
* within 0.1% of its final value 260 us after VDD and IREF reach theirs (make powerup, five corners).
xrfilt0 vbpd vbpf_1 VSS sky130_fd_pr__res_high_po_0p35 l=124.6
xrfilt1 vbpf_1 vbpf_2 VSS sky130_fd_pr__res_high_po_0p35 l=124.6
xrfilt2 vbpf_2 vbpf_3 VSS sky130_fd_pr__res_high_po_0p35 l=124.6
xrfilt3 vbpf_3 vbpf_4 VSS sky130_fd_pr__res_high_po_0p35 l=124.6
xrfilt4 vbpf_4 vbpf_5 VSS sky130_fd_pr__res_high_po_0p35 l=124.6
xrfilt5 vbpf_5 vbpf_6 VSS sky130_fd_pr__res_high_po_0p35 l=124.6
xrfilt6 vbpf_6 vbpf_7 VSS sky130_fd_pr__res_high_po_0p35 l=124.6
xrfilt7 vbpf_7 VBP VSS sky130_fd_pr__res_high_po_0p35 l=124.6
xcfilt VBP VDD sky130_fd_pr__cap_mim_m3_1 w=100 l=100
cfiltbottom VDD VSS 2p

* CASCODE GATE, 0.55 V OF SOURCE DROP
xrdrop VDD ndrop VSS sky130_fd_pr__res_high_po_0p35 l=107.05 $ 110 kOhm at 5 uA: 0.25 V for the unit's degeneration and 0.3 V of VSD for its source
xmcascref VBPC VBPC ndrop VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 $ four cascode replicas carry 5 uA under the drop resistor

* OTA LEGS
xmpm vpm vpm VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 $ PMOS diode of the OTA legs, 5 uA
xmleg1_0 IB1 vpm VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 $ IB1 leg, 5 uA; four legs give 20 uA
xmleg2_0 IB2 vpm VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3 $ IB2 leg, 3.75 uA; four legs give 15 uA
xmleg1_1 leg1_1 vpm VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
xmsw1_1 IB1 speedb leg1_1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch in the drain of a leg, off at SPEED low
xmleg2_1 leg2_1 vpm VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3
xmsw2_1 IB2 speedb leg2_1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmleg1_2 leg1_2 vpm VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
xmsw1_2 IB1 speedb leg1_2 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmleg2_2 leg2_2 vpm VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3
xmsw2_2 IB2 speedb leg2_2 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmleg1_3 leg1_3 vpm VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
xmsw1_3 IB1 speedb leg1_3 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmleg2_3 leg2_3 vpm VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3
xmsw2_3 IB2 speedb leg2_3 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends keedac_bias
