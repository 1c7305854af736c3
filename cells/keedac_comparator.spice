.subckt keedac_comparator VDD VSS CLK INP INN REFP REFN Q QB

* PREAMPLIFIER BIAS
* 590k into a diode sets about 1.8 uA at tt, and each of the two tails mirrors it six times. The
* tap after three segments biases the cascodes about 0.45 V below VDD.
xrb0 VDD rb1 VSS sky130_fd_pr__res_high_po w=0.35 l=80
xrb1 rb1 rb2 VSS sky130_fd_pr__res_high_po w=0.35 l=80
xrb2 rb2 rb3 VSS sky130_fd_pr__res_high_po w=0.35 l=80
xrb3 rb3 rb4 VSS sky130_fd_pr__res_high_po w=0.35 l=80
xrb4 rb4 rb5 VSS sky130_fd_pr__res_high_po w=0.35 l=80
xrb5 rb5 rb6 VSS sky130_fd_pr__res_high_po w=0.35 l=80
xrb6 rb6 rb7 VSS sky130_fd_pr__res_high_po w=0.35 l=80
xrb7 rb7 nbias VSS sky130_fd_pr__res_high_po w=0.35 l=80
xmbias nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtailp ptailp nbias VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=1 nf=2 ad=3.48 as=6.96 pd=12.6 ps=25.2 $ 11 uA at tt
xmtailn ptailn nbias VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=1 nf=2 ad=3.48 as=6.96 pd=12.6 ps=25.2

* PREAMPLIFIER
* The reference is subtracted here, continuously, so the StrongARM's kickback never reaches the
* summer or the ladder taps. Left branch carries INP and REFN, right branch INN and REFP, so pap
* rises above pan when (INP - INN) > (REFP - REFN).
* INP is paired with REFP and INN with REFN, each pair on a tail of its own. The two pairs balance
* together exactly where INP - REFP = INN - REFN, whatever the common modes of the summer and the
* ladder, and every comparator's pairs sit balanced at its threshold, so the outer comparators
* match as well as the middle one.
* The reference devices have four times the area at the same W/L and do not load the summer. The
* difference between the two sizes is the same in both pairs and drops out of the threshold, to
* within 0.3% at nominal.
* Regular nfets match better than lvt (3.4 against 5.5 mV um) and leave the tails headroom at
* mid-rail.
xmpip can INP ptailp VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=8.58 ps=17.2
xmpin cap INN ptailn VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=8.58 ps=17.2
xmprn can REFN ptailn VSS sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=17.2 ps=25.7
xmprp cap REFP ptailp VSS sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=17.2 ps=25.7
* Cascodes keep the Miller capacitance of the wide pairs off the summer.
xmcn pan rb3 can VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcp pap rb3 cap VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 42k loads: gain of 4.7 at tt and 3.7 at slow_hot, group delay about 1.1 ns
xrploadn VDD pan VSS sky130_fd_pr__res_high_po w=0.69 l=88
xrploadp VDD pap VSS sky130_fd_pr__res_high_po w=0.69 l=88

* TAIL
* on-switch at full gate drive (450 uA/um at L=0.15)
xmt tail CLK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INPUT PAIR
* The preamplifier's gain divides the offset of this pair and of the latch.
xmip dp pap tail VSS sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=2 ad=1.16 as=2.32 pd=4.58 ps=9.16
xmin dn pan tail VSS sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=2 ad=1.16 as=2.32 pd=4.58 ps=9.16

* LATCH
xmln sn rn dp VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrn2 rn sn dn VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlp sn rn VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrp2 rn sn VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* RESET
* precharge of all four nodes in well under 25 ns
xmrsl sn CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrsr rn CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrdl dp CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrdr dn CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT BUFFERS
* The latch nodes drive inverters rather than the set-reset latch itself, because
* the latch gates load them by its stored state and bias the next decision. Both
* inverters start every decision from the same state.
xmsbn set sn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsbp set sn VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmrbn rst rn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmrbp rst rn VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* SET-RESET LATCH
* NOR pair on the buffered, active-high set and reset
xmqn1 Q rst VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmqn2 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmqp1 qs rst VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xmqp2 Q QB qs VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xmbn1 QB set VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmbn2 QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmbp1 bs set VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xmbp2 QB Q bs VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* WIRING
cwnbias nbias VSS 2f
cwrb3 rb3 VSS 1f
cwptailp ptailp VSS 2f
cwptailn ptailn VSS 2f
cwcan can VSS 1f
cwcap cap VSS 1f
cwpap pap VSS 2f
cwpan pan VSS 2f
cwtail tail VSS 2f
cwdp dp VSS 2f
cwdn dn VSS 2f
cwsn sn VSS 2f
cwrn rn VSS 2f
cwset set VSS 1f
cwrst rst VSS 1f
cwqs qs VSS 1f
cwbs bs VSS 1f
cwq Q VSS 3f
cwqb QB VSS 3f
.ends keedac_comparator
