cumbodytrim replica to main current ratio
* Each drain sits at its real voltage: the main one at VDD through the feed choke,
* the replica one a sense drop below VDD. PW is held at the mid-code level.

.param sense=0.5
vsup vdd 0 {vdd}
iref 0 iref 100u
vmain vdd out dc 0
vrep vdd rep_feed dc {sense}
vrep_sense rep_feed rep dc 0
vpw pw 0 dc 0.186
rin in 0 50

xbias iref vg vbn vcas icmp ibuf icomp ilad vdd 0 bias_mirror
xpa in vg vcas pw out rep vdd 0 pa_core

* MIRROR LOADS
rcmp vdd icmp 5k
ricomp icomp 0 35k
ribuf vdd ibuf 20k
rilad ilad 0 17k

.control
op
let i_main_ma = 1e3*i(vmain)
let i_rep_ma = 1e3*i(vrep_sense)
let ratio_error_pct = 100*(i(vrep_sense)/i(vmain) - 1)
print i_main_ma i_rep_ma ratio_error_pct
.endc
.end
