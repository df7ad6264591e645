cumbodytrim trim comparator offset, trip point and decision delay
* A slow ramp of the replica current finds the trip, and steps around that trip time the decision.

.param ramp=1 ifar_high=17.2m inear_low=16.0m inear_high=16.4m ifar_low=15.2m

vsup vdd 0 {vdd}
iref 0 iref 100u

xbias iref vg vbn vcas vcas_b vcas_rep icmp ibuf icomp ilad 0 0 0 0 vdd 0 bias_mirror
ribuf vdd ibuf 20k
rilad ilad 0 10k

xcmp rep icmp icomp out vdd vss trim_comparator
vss vss 0 0
cw_rep rep 0 40f
cw_icmp icmp 0 20f
xload out 0 0 vdd vdd load sky130_fd_sc_hd__buf_2

* REPLICA CURRENT
* Ramp up through the trip and back at about 19 mV/us of sense voltage. The decision lag on
* this slope reads as about 0.3 mV of hysteresis, so the offset is the mean of both trips.
vrep rep repsink 0
iramp repsink 0 pwl(0 {ramp*15.6m} 200n {ramp*15.6m} 2.2u {ramp*16.8m} 2.4u {ramp*16.8m} 4.4u {ramp*15.6m})

* Steps from 30 mV on one side of the trip to 3 mV on the other, each way.
istep repsink 0 pwl(0 {(1-ramp)*ifar_low} 100n {(1-ramp)*ifar_low} 100.1n {(1-ramp)*inear_high}
+ 300n {(1-ramp)*inear_high} 300.1n {(1-ramp)*ifar_high}
+ 400n {(1-ramp)*ifar_high} 400.1n {(1-ramp)*inear_low} 600n {(1-ramp)*inear_low})

.control
set num_threads=1
save v(vdd) v(rep) v(icmp) v(out) i(vrep) i(vss)

* SLOW RAMP
tran 1n 4.4u 0 2n
let half = v(vdd)[0]/2
let sense = v(rep) - v(icmp)
let irep = i(vrep)
let t_fall = -1
let t_rise = -1
meas tran t_fall when v(out)=$&half fall=1
meas tran t_rise when v(out)=$&half rise=1
let found_ramp = (t_fall gt 0) and (t_rise gt 0)
if found_ramp eq 0
  echo "comparator: no trip on one of the ramps"
end

let v_fall = -1
let v_rise = -1
let i_fall = -1
let i_rise = -1
meas tran v_fall find sense at=$&t_fall
meas tran v_rise find sense at=$&t_rise
meas tran i_fall find irep at=$&t_fall
meas tran i_rise find irep at=$&t_rise
meas tran v_start find sense at=300n
meas tran v_end find sense at=2.1u
meas tran i_start find irep at=300n
meas tran i_end find irep at=2.1u
let ohms = (v_start - v_end)/(i_end - i_start)
let bias_ua = 1e6*i(vss)[0]

let v_trip = (v_fall + v_rise)/2
let i_trip = (i_fall + i_rise)/2
let offset_pct = 100*v_trip/0.5
let hysteresis_mv = 1000*(v_rise - v_fall)
let trip_ma = 1e3*i_trip
set offset_pct = $&offset_pct
set hysteresis_mv = $&hysteresis_mv
set trip_ma = $&trip_ma
set ohms = $&ohms
set bias_ua = $&bias_ua
set found_ramp = $&found_ramp

* DECISION DELAY
let far = i_trip + 30m/ohms
let near = i_trip + 3m/ohms
let ifar_high = far
let inear_high = near
let ifar_low = 2*i_trip - far
let inear_low = 2*i_trip - near
alterparam ramp=0
alterparam ifar_high=$&ifar_high
alterparam inear_high=$&inear_high
alterparam ifar_low=$&ifar_low
alterparam inear_low=$&inear_low
reset
tran 0.1n 600n 0 0.2n
let half = v(vdd)[0]/2
let delay_fall = -1
let delay_rise = -1
meas tran delay_fall trig at=100.05n targ v(out) val=$&half fall=1
meas tran delay_rise trig at=400.05n targ v(out) val=$&half rise=1
let found_step = (delay_fall gt 0) and (delay_rise gt 0)
if found_step eq 0
  echo "comparator: no decision after one of the steps"
end
let delay_ns = 1e9*delay_fall
if delay_rise gt delay_fall
  let delay_ns = 1e9*delay_rise
end
let delay_fall_ns = 1e9*delay_fall
let delay_rise_ns = 1e9*delay_rise

if $found_ramp and found_step
  echo "offset_pct = $offset_pct"
  echo "hysteresis_mv = $hysteresis_mv"
  echo "trip_ma = $trip_ma"
  echo "sense_ohms = $ohms"
  echo "bias_ua = $bias_ua"
  print delay_ns delay_fall_ns delay_rise_ns
end
.endc
.end
