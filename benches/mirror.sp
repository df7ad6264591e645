cumbodytrim bias mirror output currents and voltages
* Each current output runs through an ammeter into a resistor that sets about the voltage of its load in the top cell.

vsup vdd 0 {vdd}
iref 0 iref 100u

xbias iref vg vbn vcas vcas_b vcas_rep icmp ibuf icomp ilad 0 0 0 0 vdd 0 bias_mirror

* LOADS
vicmp vdd icmp_load dc 0
rcmp icmp_load icmp 5k
vibuf vdd ibuf_load dc 0
ribuf ibuf_load ibuf 20k
vicomp icomp icomp_load dc 0
ricomp icomp_load 0 35k
vilad ilad ilad_load dc 0
rilad ilad_load 0 17k

.control
set num_threads=1
op
let icmp_ua = 1e6*i(vicmp)
let ibuf_ua = 1e6*i(vibuf)
let icomp_ua = 1e6*i(vicomp)
let ilad_ua = 1e6*i(vilad)

* Copy ratios as drawn: ICMP 1:1 of IREF, the others 1:5
let icmp_error_pct = 100*(icmp_ua/100 - 1)
let ibuf_error_pct = 100*(ibuf_ua/20 - 1)
let icomp_error_pct = 100*(icomp_ua/20 - 1)
let ilad_error_pct = 100*(ilad_ua/20 - 1)

let vg_v = v(vg)
let vbn_v = v(vbn)
let vcas_v = v(vcas)
let icmp_headroom_v = v(icmp)
let ilad_headroom_v = v(vdd) - v(ilad)
print icmp_ua ibuf_ua icomp_ua ilad_ua
print icmp_error_pct ibuf_error_pct icomp_error_pct ilad_error_pct
print vg_v vbn_v vcas_v icmp_headroom_v ilad_headroom_v
.endc
.end
