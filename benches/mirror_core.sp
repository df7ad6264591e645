cumbodytrim bias mirror alone, every copy into a load of kit devices equal to its next stage
* The ladder's units are res_high_po W=2 L=2.3 in its schematic, which has no kit layout; the
* bench takes the 2.85 um kit device at the L that gives the same 574 ohm at 11 mV, tt.

vsup vdd 0 {vdd}
iref 0 iref 100u

xbias iref vg vbn vcas vcas_b vcas_rep icmp ibuf icomp ilad b_on_n b_off rep_on_n rep_off vdd 0
+ bias_mirror

* Half B on and the replica off. The cascode gate outputs carry no DC current and stay open.
vb_on_n b_on_n 0 0
vb_off b_off 0 0
vrep_on_n rep_on_n 0 {vdd}
vrep_off rep_off 0 {vdd}

* ICMP: the comparator's R_ref, nine units from VDD
vicmp vdd ref0 dc 0
xref1 ref1 ref0 0 sky130_fd_pr__res_high_po_5p73 l=8.55
xref2 ref2 ref1 0 sky130_fd_pr__res_high_po_5p73 l=8.55
xref3 ref3 ref2 0 sky130_fd_pr__res_high_po_5p73 l=8.55
xref4 ref4 ref3 0 sky130_fd_pr__res_high_po_5p73 l=8.55
xref5 ref5 ref4 0 sky130_fd_pr__res_high_po_5p73 l=8.55
xref6 ref6 ref5 0 sky130_fd_pr__res_high_po_5p73 l=8.55
xref7 ref7 ref6 0 sky130_fd_pr__res_high_po_5p73 l=8.55
xref8 ref8 ref7 0 sky130_fd_pr__res_high_po_5p73 l=8.55
xref9 icmp ref8 0 sky130_fd_pr__res_high_po_5p73 l=8.55

* ICOMP: the comparator's bias diode
vicomp icomp icomp_load dc 0
xcomp icomp_load icomp_load 0 0 sky130_fd_pr__nfet_01v8 l=1 w=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* IBUF: the buffer's PMOS diode
vibuf ibuf_load ibuf dc 0
xbuf ibuf_load ibuf_load vdd vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=64 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9

* ILAD: the ladder string, 32 units to VSS
vilad ilad tap32 dc 0
xlad1 tap1 0 0 sky130_fd_pr__res_high_po_2p85 l=3.78
xlad2 tap2 tap1 0 sky130_fd_pr__res_high_po_2p85 l=3.78
xlad3 tap3 tap2 0 sky130_fd_pr__res_high_po_2p85 l=3.78
xlad4 tap4 tap3 0 sky130_fd_pr__res_high_po_2p85 l=3.78
xlad5 tap5 tap4 0 sky130_fd_pr__res_high_po_2p85 l=3.78
xlad6 tap6 tap5 0 sky130_fd_pr__res_high_po_2p85 l=3.78
xlad7 tap7 tap6 0 sky130_fd_pr__res_high_po_2p85 l=3.78
xlad8 tap8 tap7 0 sky130_fd_pr__res_high_po_2p85 l=3.78
xlad9 tap9 tap8 0 sky130_fd_pr__res_high_po_2p85 l=3.78
xlad10 tap10 tap9 0 sky130_fd_pr__res_high_po_2p85 l=3.78
xlad11 tap11 tap10 0 sky130_fd_pr__res_high_po_2p85 l=3.78
xlad12 tap12 tap11 0 sky130_fd_pr__res_high_po_2p85 l=3.78
xlad13 tap13 tap12 0 sky130_fd_pr__res_high_po_2p85 l=3.78
xlad14 tap14 tap13 0 sky130_fd_pr__res_high_po_2p85 l=3.78
xlad15 tap15 tap14 0 sky130_fd_pr__res_high_po_2p85 l=3.78
xlad16 tap16 tap15 0 sky130_fd_pr__res_high_po_2p85 l=3.78
xlad17 tap17 tap16 0 sky130_fd_pr__res_high_po_2p85 l=3.78
xlad18 tap18 tap17 0 sky130_fd_pr__res_high_po_2p85 l=3.78
xlad19 tap19 tap18 0 sky130_fd_pr__res_high_po_2p85 l=3.78
xlad20 tap20 tap19 0 sky130_fd_pr__res_high_po_2p85 l=3.78
xlad21 tap21 tap20 0 sky130_fd_pr__res_high_po_2p85 l=3.78
xlad22 tap22 tap21 0 sky130_fd_pr__res_high_po_2p85 l=3.78
xlad23 tap23 tap22 0 sky130_fd_pr__res_high_po_2p85 l=3.78
xlad24 tap24 tap23 0 sky130_fd_pr__res_high_po_2p85 l=3.78
xlad25 tap25 tap24 0 sky130_fd_pr__res_high_po_2p85 l=3.78
xlad26 tap26 tap25 0 sky130_fd_pr__res_high_po_2p85 l=3.78
xlad27 tap27 tap26 0 sky130_fd_pr__res_high_po_2p85 l=3.78
xlad28 tap28 tap27 0 sky130_fd_pr__res_high_po_2p85 l=3.78
xlad29 tap29 tap28 0 sky130_fd_pr__res_high_po_2p85 l=3.78
xlad30 tap30 tap29 0 sky130_fd_pr__res_high_po_2p85 l=3.78
xlad31 tap31 tap30 0 sky130_fd_pr__res_high_po_2p85 l=3.78
xlad32 tap32 tap31 0 sky130_fd_pr__res_high_po_2p85 l=3.78

.control
op
let icmp_ua = 1e6*i(vicmp)
let icomp_ua = 1e6*i(vicomp)
let ibuf_ua = 1e6*i(vibuf)
let ilad_ua = 1e6*i(vilad)

* Copy errors against IREF, ICMP 1:1 and the others 1:5
let icmp_error_pct = 100*(icmp_ua/100 - 1)
let icomp_error_pct = 100*(icomp_ua/20 - 1)
let ibuf_error_pct = 100*(ibuf_ua/20 - 1)
let ilad_error_pct = 100*(ilad_ua/20 - 1)

let vg_v = v(vg)
let vbn_v = v(vbn)
let vcas_v = v(vcas)
let vcas_ratio = v(vcas)/v(vdd)

* Headroom: the voltage left across each copy's own devices
let icmp_headroom_v = v(icmp)
let ilad_headroom_v = v(vdd) - v(ilad)
print icmp_ua icomp_ua ibuf_ua ilad_ua
print icmp_error_pct icomp_error_pct ibuf_error_pct ilad_error_pct
print vg_v vbn_v vcas_v vcas_ratio icmp_headroom_v ilad_headroom_v
.endc
.end
