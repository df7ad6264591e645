cumbodytrim preamp gain into a load equal to the output-stage input
* The preamp alone, fed from 50 ohm through the board input match. The load copies the main path
* of pa_core from kit devices: its coupling MIM, the 20 CS units with bodies at mid-code, the 30
* cascode units with their gate feeds and bypasses, and the board output match into 50 ohm.
* The cascodes are kept because the CS drains swing about 1.5 times the gate, so holding the
* drains at a fixed level would drop the Miller part of the gate load and read about 1.6 dB high.
.include $ROOT/benches/board.inc

vsup vdd 0 {vdd}
vpre_sup vdd vdd_pre dc 0
vpa_sup vdd vdd_pa dc 0
vsrc src 0 dc 0 ac 1
rsrc src rf_p 50
xbin rf_p rfin board_in
xpre rfin pre vbn vdd_pre 0 preamp

* VBN DIODE AND BYPASS
* The mirror's VBN copy is 150 uA, and its PMOS copies run 5.7% low at ss (within 1% at tt and ff),
* so the diode is fed the ss value at every corner, which reads the gain a little low elsewhere.
ibn 0 vbn 141.5u
xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=3.6 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78 nrd=0.0806 nrs=0.0806
xcbn vbn 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=1

* VG REFERENCE AND BYPASS
ig 0 vg 110u
xvgcas vg vcas vgx 0 sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xvg vgx vg 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029
xcvg vg 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=1
* The ideal feed has no compliance limit, and without a first guess the operating point at ff
* and -40 C put VG at kilovolts.
.nodeset v(vg)=0.75 v(vgx)=0.65

* CS INPUT
vpw pw 0 dc 0.186
xcin pre gate sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5 mf=4 m=4
xrg gate vg 0 sky130_fd_pr__res_high_po_0p69 l=5.5
* Wiring of pa_core's GATE net in its merged extraction: 0.26 pF to quiet nets and 0.19 pF across
* the coupling MIM.
xcw_gate gate 0 sky130_fd_pr__cap_mim_m3_1 w=11.4 l=11.4 mf=1
xcw_in pre gate sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6 mf=1
xcs1 source_a gate 0 pw sky130_fd_pr__nfet_01v8 l=0.15 w=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48 nrd=0.0058 nrs=0.0058
xcs2 source_a gate 0 pw sky130_fd_pr__nfet_01v8 l=0.15 w=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48 nrd=0.0058 nrs=0.0058
xcs3 source_a gate 0 pw sky130_fd_pr__nfet_01v8 l=0.15 w=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48 nrd=0.0058 nrs=0.0058
xcs4 source_a gate 0 pw sky130_fd_pr__nfet_01v8 l=0.15 w=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48 nrd=0.0058 nrs=0.0058
xcs5 source_a gate 0 pw sky130_fd_pr__nfet_01v8 l=0.15 w=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48 nrd=0.0058 nrs=0.0058
xcs6 source_a gate 0 pw sky130_fd_pr__nfet_01v8 l=0.15 w=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48 nrd=0.0058 nrs=0.0058
xcs7 source_a gate 0 pw sky130_fd_pr__nfet_01v8 l=0.15 w=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48 nrd=0.0058 nrs=0.0058
xcs8 source_a gate 0 pw sky130_fd_pr__nfet_01v8 l=0.15 w=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48 nrd=0.0058 nrs=0.0058
xcs9 source_a gate 0 pw sky130_fd_pr__nfet_01v8 l=0.15 w=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48 nrd=0.0058 nrs=0.0058
xcs10 source_a gate 0 pw sky130_fd_pr__nfet_01v8 l=0.15 w=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48 nrd=0.0058 nrs=0.0058
xcs11 source_b gate 0 pw sky130_fd_pr__nfet_01v8 l=0.15 w=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48 nrd=0.0058 nrs=0.0058
xcs12 source_b gate 0 pw sky130_fd_pr__nfet_01v8 l=0.15 w=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48 nrd=0.0058 nrs=0.0058
xcs13 source_b gate 0 pw sky130_fd_pr__nfet_01v8 l=0.15 w=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48 nrd=0.0058 nrs=0.0058
xcs14 source_b gate 0 pw sky130_fd_pr__nfet_01v8 l=0.15 w=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48 nrd=0.0058 nrs=0.0058
xcs15 source_b gate 0 pw sky130_fd_pr__nfet_01v8 l=0.15 w=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48 nrd=0.0058 nrs=0.0058
xcs16 source_b gate 0 pw sky130_fd_pr__nfet_01v8 l=0.15 w=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48 nrd=0.0058 nrs=0.0058
xcs17 source_b gate 0 pw sky130_fd_pr__nfet_01v8 l=0.15 w=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48 nrd=0.0058 nrs=0.0058
xcs18 source_b gate 0 pw sky130_fd_pr__nfet_01v8 l=0.15 w=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48 nrd=0.0058 nrs=0.0058
xcs19 source_b gate 0 pw sky130_fd_pr__nfet_01v8 l=0.15 w=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48 nrd=0.0058 nrs=0.0058
xcs20 source_b gate 0 pw sky130_fd_pr__nfet_01v8 l=0.15 w=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48 nrd=0.0058 nrs=0.0058

* CASCODES, GATE FEEDS AND BYPASSES
vcas vcas 0 dc {0.99*vdd}
xcas1 drain cas_gate_a source_a 0 sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=100 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 nrd=0.0029 nrs=0.0029
xcas2 drain cas_gate_a source_a 0 sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=100 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 nrd=0.0029 nrs=0.0029
xcas3 drain cas_gate_a source_a 0 sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=100 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 nrd=0.0029 nrs=0.0029
xcas4 drain cas_gate_a source_a 0 sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=100 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 nrd=0.0029 nrs=0.0029
xcas5 drain cas_gate_a source_a 0 sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=100 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 nrd=0.0029 nrs=0.0029
xcas6 drain cas_gate_a source_a 0 sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=100 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 nrd=0.0029 nrs=0.0029
xcas7 drain cas_gate_a source_a 0 sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=100 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 nrd=0.0029 nrs=0.0029
xcas8 drain cas_gate_a source_a 0 sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=100 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 nrd=0.0029 nrs=0.0029
xcas9 drain cas_gate_a source_a 0 sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=100 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 nrd=0.0029 nrs=0.0029
xcas10 drain cas_gate_a source_a 0 sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=100 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 nrd=0.0029 nrs=0.0029
xcas11 drain cas_gate_a source_a 0 sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=100 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 nrd=0.0029 nrs=0.0029
xcas12 drain cas_gate_a source_a 0 sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=100 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 nrd=0.0029 nrs=0.0029
xcas13 drain cas_gate_a source_a 0 sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=100 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 nrd=0.0029 nrs=0.0029
xcas14 drain cas_gate_a source_a 0 sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=100 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 nrd=0.0029 nrs=0.0029
xcas15 drain cas_gate_a source_a 0 sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=100 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 nrd=0.0029 nrs=0.0029
xcas16 drain cas_gate_b source_b 0 sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=100 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 nrd=0.0029 nrs=0.0029
xcas17 drain cas_gate_b source_b 0 sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=100 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 nrd=0.0029 nrs=0.0029
xcas18 drain cas_gate_b source_b 0 sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=100 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 nrd=0.0029 nrs=0.0029
xcas19 drain cas_gate_b source_b 0 sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=100 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 nrd=0.0029 nrs=0.0029
xcas20 drain cas_gate_b source_b 0 sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=100 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 nrd=0.0029 nrs=0.0029
xcas21 drain cas_gate_b source_b 0 sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=100 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 nrd=0.0029 nrs=0.0029
xcas22 drain cas_gate_b source_b 0 sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=100 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 nrd=0.0029 nrs=0.0029
xcas23 drain cas_gate_b source_b 0 sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=100 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 nrd=0.0029 nrs=0.0029
xcas24 drain cas_gate_b source_b 0 sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=100 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 nrd=0.0029 nrs=0.0029
xcas25 drain cas_gate_b source_b 0 sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=100 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 nrd=0.0029 nrs=0.0029
xcas26 drain cas_gate_b source_b 0 sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=100 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 nrd=0.0029 nrs=0.0029
xcas27 drain cas_gate_b source_b 0 sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=100 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 nrd=0.0029 nrs=0.0029
xcas28 drain cas_gate_b source_b 0 sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=100 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 nrd=0.0029 nrs=0.0029
xcas29 drain cas_gate_b source_b 0 sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=100 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 nrd=0.0029 nrs=0.0029
xcas30 drain cas_gate_b source_b 0 sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=100 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 nrd=0.0029 nrs=0.0029
xrcas_a cas_gate_a vcas 0 sky130_fd_pr__res_high_po_1p41 l=0.7
rdamp_a cas_bypass_a cas_gate_a sky130_fd_pr__res_generic_m2 w=1 l=40
xccas_a cas_bypass_a 0 sky130_fd_pr__cap_mim_m3_1 w=27 l=27 mf=4 m=4
xrcas_b cas_gate_b vcas 0 sky130_fd_pr__res_high_po_1p41 l=0.7
rdamp_b cas_bypass_b cas_gate_b sky130_fd_pr__res_generic_m2 w=1 l=40
xccas_b cas_bypass_b 0 sky130_fd_pr__cap_mim_m3_1 w=27 l=27 mf=4 m=4

* DRAIN FEED AND OUTPUT MATCH
xbout drain out_p vdd_pa board_out
rload out_p 0 50

* Route estimates as in the top cell
cw_rfin rfin 0 30f
cw_pre pre 0 50f

.control
set num_threads=1
save rfin pre gate vpre_sup#branch vpa_sup#branch
op
let idd_ma = 1e3*i(vpre_sup)
let out_v = v(pre)
let cs_ma = 1e3*i(vpa_sup)
print idd_ma out_v cs_ma

ac lin 5 2.3e9 2.7e9
let gain = db(v(gate)/v(rfin))
let gain_db = gain[4]
let gain_low_db = gain[0]
print gain_db gain_low_db
.endc
.end
