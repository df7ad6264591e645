* cumbodytrim top cell

.subckt cumbodytrim RFIN RFOUT VDD VSS IREF CLK RST_N TRIM OVR_EN
+ OVR_CODE4 OVR_CODE3 OVR_CODE2 OVR_CODE1 OVR_CODE0 GAIN_LO
+ CODE4 CODE3 CODE2 CODE1 CODE0 DONE

* BIAS
xbias IREF VG VBN VCAS VCAS_B VCAS_REP ICMP IBUF ICOMP ILAD B_ON_N B_OFF REP_ON_N REP_OFF VDD VSS
+ bias_mirror

* SIGNAL PATH
xpre RFIN PRE VBN VDD VSS preamp
xpa PRE VG VCAS VCAS_B VCAS_REP PW RFOUT REP VDD VSS VSS VSS pa_core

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

* STAR POINT
* Half A, half B and the replica have their own source buses, which meet at the VSS pin with the
* VG reference and the ladder bottom, so that switching the replica or half B off moves no other
* source. Capacitance-only extraction shows no metal resistance. Counted in squares (doc/layout.rst),
* the three bus paths inside pa_core lie within 0.01 mV of each other at their currents, so none is
* carried here.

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
xigain GAIN_LO VSS VSS VDD VDD GAIN_LO_B sky130_fd_sc_hd__buf_2

* TRIM SEARCH
* The bridges read and drive kit cells only, so every edge that the analog sees comes from transistors.
aadc [CLK_B RST_N_B TRIM_B OVR_EN_B CMP_B] [clk_d rst_n_d trim_d ovr_en_d cmp_d] trim_a2d
asar [clk_d rst_n_d trim_d ovr_en_d cmp_d] [sar4_d sar3_d sar2_d sar1_d sar0_d done_d rep_en_d] trim_sar_model
adac [sar4_d sar3_d sar2_d sar1_d sar0_d done_d rep_en_d] [SAR4 SAR3 SAR2 SAR1 SAR0 DONE_L REP_EN] trim_d2a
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

* REPLICA AND HALF B SWITCHES
* Each pair of gates is break-before-make: the OR gate turns the PMOS off before the AND gate turns
* the NMOS on, and the AND gate lets go of the NMOS before the OR gate turns the PMOS on. At an
* operating point REP_EN is low, so the replica is off and the GAIN_LO latch is transparent.
xrepinv REP_EN VSS VSS VDD VDD REP_X sky130_fd_sc_hd__inv_1
xrepor REP_X REP_OFF VSS VSS VDD VDD REP_ON_N sky130_fd_sc_hd__or2_1
xrepand REP_X REP_ON_N VSS VSS VDD VDD REP_OFF sky130_fd_sc_hd__and2_1

* GAIN_LO is held while the replica is on, since reconnecting half B during a search kicks PW. In
* reset the latch is open, so that it never holds the state that it powered up in.
xgopen REP_EN RST_N_B VSS VSS VDD VDD GAIN_OPEN sky130_fd_sc_hd__nand2_1
xglatch GAIN_LO_B GAIN_OPEN VSS VSS VDD VDD GAIN_LO_Q sky130_fd_sc_hd__dlxtp_1
xbor GAIN_LO_Q B_OFF VSS VSS VDD VDD B_ON_N sky130_fd_sc_hd__or2_1
xband GAIN_LO_Q B_ON_N VSS VSS VDD VDD B_OFF sky130_fd_sc_hd__and2_1

* RESULT OUTPUTS
xocode4 SAR4 VSS VSS VDD VDD CODE4 sky130_fd_sc_hd__buf_2
xocode3 SAR3 VSS VSS VDD VDD CODE3 sky130_fd_sc_hd__buf_2
xocode2 SAR2 VSS VSS VDD VDD CODE2 sky130_fd_sc_hd__buf_2
xocode1 SAR1 VSS VSS VDD VDD CODE1 sky130_fd_sc_hd__buf_2
xocode0 SAR0 VSS VSS VDD VDD CODE0 sky130_fd_sc_hd__buf_2
xodone DONE_L VSS VSS VDD VDD DONE sky130_fd_sc_hd__buf_2

.ends cumbodytrim
