.include keedac_bias.spice
.include keedac_ota.spice
.include keedac_int1.spice
.include keedac_int2.spice
.include keedac_summer.spice
.include keedac_ladder.spice
.include keedac_comparator.spice
.include keedac_quantizer.spice
.include keedac_retime.spice
.include keedac_dac.spice

.subckt keedac_modulator VDD VSS INP INN IREF CLK SPEED CAL_START RST_N CODE2 CODE1 CODE0
+ WORD15 WORD14 WORD13 WORD12 WORD11 WORD10 WORD9 WORD8 WORD7 WORD6 WORD5 WORD4 WORD3 WORD2 WORD1 WORD0 CAL_BUSY

* BIAS
xbias VDD VSS IREF SPEED vbp vbpc ib1 ib2 keedac_bias

* LOOP FILTER
* Each integrator's loop-break ports are joined here: gate to virtual ground, sense to common-mode amplifier.
xint1 VDD VSS INP INN vgp vgn o1p o1n vcm ib1 SPEED bank_n tunecap rst1 trim2 trim1 trim0 vgp vgn cm1 cm1 keedac_int1
xint2 VDD VSS o1p o1n o2p o2n vcm ib2 SPEED rst2 calseg vg2p vg2n vg2p vg2n cm2 cm2 keedac_int2
xsummer VSS o1p o1n o2p o2n s2n s2p s1n s1p s0n s0p sump sumn keedac_summer

* QUANTIZER AND RETIMING
xquantizer VDD VSS CLK sump sumn vcm th0 th1 th2 th3 th4 th5 th6 keedac_quantizer
xretime VDD VSS CLK d2 d1 d0 s2p s2n s1p s1n s0p s0n keedac_retime

* DAC
* A high bit steers its cell into vgn, so the DAC subtracts from the integrators.
xdac VDD VSS vbp vbpc s2p s2n s1p s1n s0p s0n vgp vgn keedac_dac

* LOGIC
* keedac_logic_model is the Verilated keedac_cosim, given by the testbench. d_cosim takes each
* vector from its top bit down, so the lists below run from bit 10 and bit 31 to bit 0.
abridgein [CAL_START SPEED RST_N CLK th6 th5 th4 th3 th2 th1 th0]
+ [l_cal_start l_speed l_rst_n l_clk l_th6 l_th5 l_th4 l_th3 l_th2 l_th1 l_th0] keedac_to_logic
alogic [l_cal_start l_speed l_rst_n l_clk l_th6 l_th5 l_th4 l_th3 l_th2 l_th1 l_th0]
+ [l_tunecap l_bank_n l_calcount l_calseg l_rst2 l_rst1 l_trim2 l_trim1 l_trim0 l_cal_busy
+  l_word15 l_word14 l_word13 l_word12 l_word11 l_word10 l_word9 l_word8
+  l_word7 l_word6 l_word5 l_word4 l_word3 l_word2 l_word1 l_word0
+  l_code2 l_code1 l_code0 l_d2 l_d1 l_d0] keedac_logic_model
abridgeout [l_d0 l_d1 l_d2 l_rst1 l_rst2 l_calseg l_trim0 l_trim1 l_trim2 l_calcount l_bank_n l_tunecap]
+ [d0 d1 d2 rst1 rst2 calseg trim0 trim1 trim2 calcount bank_n tunecap] keedac_from_logic
abridgepins [l_code0 l_code1 l_code2
+  l_word0 l_word1 l_word2 l_word3 l_word4 l_word5 l_word6 l_word7
+  l_word8 l_word9 l_word10 l_word11 l_word12 l_word13 l_word14 l_word15 l_cal_busy]
+ [CODE0 CODE1 CODE2 WORD0 WORD1 WORD2 WORD3 WORD4 WORD5 WORD6 WORD7
+  WORD8 WORD9 WORD10 WORD11 WORD12 WORD13 WORD14 WORD15 CAL_BUSY] keedac_from_logic
.model keedac_to_logic adc_bridge (in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)
.model keedac_from_logic dac_bridge (out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f t_rise=100p t_fall=100p)

* WIRE
cwvgp vgp VSS 10f
cwvgn vgn VSS 10f
cwo1p o1p VSS 10f
cwo1n o1n VSS 10f
cwo2p o2p VSS 10f
cwo2n o2n VSS 10f
cwvcm vcm VSS 20f
.ends keedac_modulator
