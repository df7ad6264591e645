cumbodytrim replica to main current ratio
* Each drain sits at its real voltage: the main one at VDD through the feed choke, the
* replica one below VDD by its drop across the comparator's own R_rep, which moves with
* the resistor corner. PW is held at the mid-code level.

vsup vdd 0 {vdd}
iref 0 iref 100u
vmain vdd out dc 0
vrep_sense rep_cmp rep dc 0
vpw pw 0 dc 0.186
rin in 0 50

xbias iref vg vbn vcas vcas_b vcas_rep icmp ibuf icomp ilad 0 0 0 0 vdd 0 bias_mirror
xpa in vg vcas vcas_b vcas_rep pw out rep vdd 0 0 0 pa_core
xcmp rep_cmp icmp icomp cmp vdd 0 trim_comparator
xload cmp 0 0 vdd vdd cmp_b sky130_fd_sc_hd__buf_2

* MIRROR LOADS
ribuf vdd ibuf 20k
rilad ilad 0 17k

.control
op
let i_main_ma = 1e3*i(vmain)
let i_rep_ma = 1e3*i(vrep_sense)
let sense_v = v(vdd) - v(rep)
let ratio_error_pct = 100*(i(vrep_sense)/i(vmain) - 1)
print i_main_ma i_rep_ma sense_v ratio_error_pct
.endc
.end
