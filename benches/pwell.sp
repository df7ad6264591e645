cumbodytrim p-well forward diode current at full-scale body bias
* The DAC drives the output stage's p-well at code 31. The forward current is read through
* ammeters into pa_core's p-well and into the NPN's base. The DAC's own output current is not
* used, because the kit's deep n-well diode model left it anywhere from -11 to +94 uA between
* operating points and transients while the p-well sat at the same voltage.

vsup vdd 0 {vdd}
iref 0 iref 100u
vbit vbit 0 {vdd}
vout vdd out dc 0
vrep rep 0 {vdd-0.5}
rin in 0 50

xbias iref vg vbn vcas vcas_b vcas_rep icmp ibuf icomp ilad 0 0 0 0 vdd 0 bias_mirror
xlad vbit vbit vbit vbit vbit ilad bbin vdd 0 bb_ladder
xbuf bbin pw pw ibuf vdd 0 bb_buffer
vcore pw pw_core dc 0
xpa in vg vcas vcas_b vcas_rep pw_core out rep vdd 0 0 0 pa_core

* P-WELL JUNCTION AND VERTICAL NPN
* The junction is the top cell's xdpw. The NPN estimate sits in this bench only, because its
* junctions repeat those of the MOS units and of xdpw, and in the top cell it would double the
* p-well load; only its transport current is new. Note that ngspice's gmin across the junctions
* of all 980 units adds a few nA to its collector current.
xdpw pw vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=2536 perim=203
* Emitter: the drawn n+ source and drain area in the p-well, dummies included
.param npn_emitter_um2=980
vnpn vdd npn_c dc 0
vbase pw npn_b dc 0
xnpn npn_c npn_b 0 0 sky130_fd_pr__npn_05v5_W1p00L1p00 m={npn_emitter_um2} mult={npn_emitter_um2}

* Loads in place of the comparator's sense resistor and bias diode
rcmp vdd icmp 5k
ricomp icomp 0 35k

.control
op
let diode_ua = 1e6*(i(vcore) + i(vbase))
let pw_v = v(pw)
let npn_collector_ua = 1e6*i(vnpn)
print diode_ua pw_v npn_collector_ua
.endc
.end
