cumbodytrim preamp voltage gain into the output-stage gate
* The preamp drives pa_core as in the top cell, from a 50 ohm source through the board input match.
* The p-well is held at the mid-code level and the drain sees the board output match into 50 ohm.
.include $ROOT/benches/board.inc

vsup vdd 0 {vdd}
vpre_sup vdd vdd_pre dc 0
iref 0 iref 100u
vsrc src 0 dc 0 ac 1
rsrc src rf_p 50
vpw pw 0 dc 0.186
vrep rep 0 {vdd-0.5}

xbin rf_p rfin board_in
xbias iref vg vbn vcas vcas_b vcas_rep icmp ibuf icomp ilad 0 0 0 0 vdd 0 bias_mirror
xpre rfin pre vbn vdd_pre 0 preamp
xpa pre vg vcas vcas_b vcas_rep pw rfout rep vdd 0 0 0 pa_core
xbout rfout out_p vdd board_out
rload out_p 0 50

* Wire loads as in the top cell
cw_rfin rfin 0 30f
cw_pre pre 0 50f

* Loads in place of the comparator, buffer and ladder
rcmp vdd icmp 5k
ricomp icomp 0 35k
ribuf vdd ibuf 20k
rilad ilad 0 17k

.control
set num_threads=1
save rfin pre xpa.gate vdd_pre vpre_sup#branch
op
let idd_ma = 1e3*i(vpre_sup)
let out_v = v(pre)
print idd_ma out_v

ac lin 5 2.3e9 2.7e9
let gain = db(v(xpa.gate)/v(rfin))
let stage = db(v(pre)/v(rfin))
let gain_db = gain[4]
let gain_low_db = gain[0]
let stage_db = stage[4]
print gain_db gain_low_db stage_db
.endc
.end
