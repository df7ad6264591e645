cumbodytrim p-well forward diode current at full-scale body bias
* The DAC drives the output stage's p-well at code 31 through an ammeter.

vsup vdd 0 {vdd}
iref 0 iref 100u
vbit vbit 0 {vdd}
vout vdd out dc 0
vrep rep 0 {vdd-0.5}
rin in 0 50

xbias iref vg vbn vcas icmp ibuf icomp ilad vdd 0 bias_mirror
xlad vbit vbit vbit vbit vbit ilad bbin vdd 0 bb_ladder
xbuf bbin pw_drive pw_drive ibuf vdd 0 bb_buffer
vpw pw_drive pw dc 0
xpa in vg vcas pw out rep vdd 0 pa_core
* Loads in place of the comparator's sense resistor and bias diode
rcmp vdd icmp 5k
ricomp icomp 0 35k

.control
op
let diode_ua = 1e6*i(vpw)
let pw_v = v(pw)
print diode_ua pw_v
.endc
.end
