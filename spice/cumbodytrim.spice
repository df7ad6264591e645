* cumbodytrim top cell

.subckt cumbodytrim RFIN RFOUT VDD VSS IREF CLK RST_N TRIM OVR_EN
+ OVR_CODE4 OVR_CODE3 OVR_CODE2 OVR_CODE1 OVR_CODE0
+ CODE4 CODE3 CODE2 CODE1 CODE0 DONE

* BIAS
xbias IREF VG VBN VCAS ICMP IBUF ICOMP ILAD VDD VSS bias_mirror

* SIGNAL PATH
xpre RFIN PRE VBN VDD VSS preamp
* pa_core's cascode gate feeds of A, B and the replica share VCAS, and its replica sources VSS.
* Its main sources reach VSS through their metal (below).
xpa PRE VG VCAS VCAS VCAS PW RFOUT REP VDD PA_VSS VSS pa_core

* P-WELL JUNCTION
* Magic does not extract the drawn p-well to deep n-well junction, so it sits here with the drawn area.
xdpw PW VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=2536 perim=203

* BODY-BIAS DAC
xlad D4 D3 D2 D1 D0 ILAD BBIN VDD VSS bb_ladder
xbuf BBIN PW PW IBUF VDD VSS bb_buffer

* TRIM COMPARATOR
xcmp REP_CMP ICMP ICOMP CMP VDD VSS trim_comparator
* The replica's 16 mA shifts its drain by 16 mV an ohm of route, so the route is wide.
rw_rep REP REP_CMP 1.4

* METAL RESISTANCE OF THE TRIM PATHS
* Capacitance-only extraction shows no metal resistance. Counted in squares (doc/layout.rst), the
* main units' sources sit 7.94 mV above pa_core's VSS port on average and the replica's 7.85 mV
* above VSS_REP. The common part moves both alike and the trim absorbs it, and a lumped copy of it
* here would also sit under the bypasses, which the layout does not do, so only the main's excess
* of 0.09 mV at 16 mA is carried.
rm_vss PA_VSS VSS 0.0057

* WIRE LOAD ESTIMATES
* Routes of 200 to 1000 um at about 0.1 fF/um, held until the top level is drawn and extracted.
cw_rfin RFIN VSS 30f
cw_pre PRE VSS 50f
cw_rfout RFOUT VSS 100f
cw_vg VG VSS 20f
cw_vbn VBN VSS 20f
cw_vcas VCAS VSS 20f
cw_icmp ICMP VSS 20f
cw_rep REP VSS 40f
cw_pw PW VSS 60f
cw_bbin BBIN VSS 20f

* LOGIC INPUTS
xiclk CLK VSS VSS VDD VDD CLK_B sky130_fd_sc_hd__clkbuf_4
xirst RST_N VSS VSS VDD VDD RST_N_B sky130_fd_sc_hd__buf_2
xitrim TRIM VSS VSS VDD VDD TRIM_B sky130_fd_sc_hd__buf_2
xiovr OVR_EN VSS VSS VDD VDD OVR_EN_B sky130_fd_sc_hd__buf_2
xicmp CMP VSS VSS VDD VDD CMP_B sky130_fd_sc_hd__buf_2

* TRIM SEARCH
* The bridges read and drive kit cells only, so every edge that the analog sees comes from transistors.
aadc [CLK_B RST_N_B TRIM_B OVR_EN_B CMP_B] [clk_d rst_n_d trim_d ovr_en_d cmp_d] trim_a2d
asar [clk_d rst_n_d trim_d ovr_en_d cmp_d] [sar4_d sar3_d sar2_d sar1_d sar0_d done_d] trim_sar_model
adac [sar4_d sar3_d sar2_d sar1_d sar0_d done_d] [SAR4 SAR3 SAR2 SAR1 SAR0 DONE_L] trim_d2a
.model trim_a2d adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
.model trim_sar_model d_cosim simulation="$ROOT/build/rtl/trim_sar_cosim.so" delay=1n
.model trim_d2a dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p

* CODE OVERRIDE
xovrbuf4 OVR_CODE4 VSS VSS VDD VDD OVR4 sky130_fd_sc_hd__buf_2
xovrbuf3 OVR_CODE3 VSS VSS VDD VDD OVR3 sky130_fd_sc_hd__buf_2
xovrbuf2 OVR_CODE2 VSS VSS VDD VDD OVR2 sky130_fd_sc_hd__buf_2
xovrbuf1 OVR_CODE1 VSS VSS VDD VDD OVR1 sky130_fd_sc_hd__buf_2
xovrbuf0 OVR_CODE0 VSS VSS VDD VDD OVR0 sky130_fd_sc_hd__buf_2
xmux4 SAR4 OVR4 OVR_EN_B VSS VSS VDD VDD D4 sky130_fd_sc_hd__mux2_1
xmux3 SAR3 OVR3 OVR_EN_B VSS VSS VDD VDD D3 sky130_fd_sc_hd__mux2_1
xmux2 SAR2 OVR2 OVR_EN_B VSS VSS VDD VDD D2 sky130_fd_sc_hd__mux2_1
xmux1 SAR1 OVR1 OVR_EN_B VSS VSS VDD VDD D1 sky130_fd_sc_hd__mux2_1
xmux0 SAR0 OVR0 OVR_EN_B VSS VSS VDD VDD D0 sky130_fd_sc_hd__mux2_1

* RESULT OUTPUTS
xocode4 SAR4 VSS VSS VDD VDD CODE4 sky130_fd_sc_hd__buf_2
xocode3 SAR3 VSS VSS VDD VDD CODE3 sky130_fd_sc_hd__buf_2
xocode2 SAR2 VSS VSS VDD VDD CODE2 sky130_fd_sc_hd__buf_2
xocode1 SAR1 VSS VSS VDD VDD CODE1 sky130_fd_sc_hd__buf_2
xocode0 SAR0 VSS VSS VDD VDD CODE0 sky130_fd_sc_hd__buf_2
xodone DONE_L VSS VSS VDD VDD DONE sky130_fd_sc_hd__buf_2

.ends cumbodytrim
