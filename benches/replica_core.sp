cumbodytrim replica to main current ratio, output stage alone
* The gate bias comes from kit devices of the mirror's own VG reference and its cascode, fed
* 110 uA, and the cascode gate from the mirror's 0.99 VDD tap. Each drain sits at its real voltage.

.param sense=0.5
vsup vdd 0 {vdd}
vmain vdd out dc 0
vrep vdd rep_feed dc {sense}
vrep_sense rep_feed rep dc 0
vpw pw 0 dc 0.186
vcas vcas 0 dc {0.99*vdd}
rin in 0 50

* GATE REFERENCE
iref 0 vg 110u
xrefcas vg vcas vgx 0 sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xref vgx vg 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=10 nf=2 ad=1.45 as=2.9 pd=12.58 ps=18.87
* The ideal feed has no compliance limit, and without a first guess the operating point at ff
* and -40 C put VG at kilovolts.
.nodeset v(vg)=0.75 v(vgx)=0.65

xpa in vg vcas vcas vcas pw out rep vdd 0 0 0 pa_core

.control
op
let i_main_ma = 1e3*i(vmain)
let i_rep_ma = 1e3*i(vrep_sense)
let ratio_error_pct = 100*(i(vrep_sense)/i(vmain) - 1)
print i_main_ma i_rep_ma ratio_error_pct
.endc
.end
