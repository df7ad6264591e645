cumbodytrim bias mirror, replica and half B cascode gate switching into pa_core's gate loads
* Each cascode gate load is pa_core's: its res_high_po_1p41 feed, its MIM bypass (with the 40-square
* metal 2 resistor on each half of the main stage) and its cascode units. The units have drain and
* source at VSS, so the whole channel charge is drawn, which is more than in the stage itself.
* The current outputs sit on sources at about their loads' levels.

vsup vdd 0 {vdd}
iref 0 iref 100u

xbias iref vg vbn vcas vcas_b vcas_rep icmp ibuf icomp ilad b_on_n b_off rep_on_n rep_off vdd 0
+ bias_mirror

vicmp icmp 0 {vdd-0.5}
vibuf ibuf 0 {vdd-0.8}
vicomp icomp 0 0.6
vilad ilad 0 0.4

* HALF A, 15 UNITS
xfeed_a cas_gate vcas 0 sky130_fd_pr__res_high_po_1p41 l=0.7
rbypass_a cas_bypass cas_gate sky130_fd_pr__res_generic_m2 w=1 l=40
xbypass_a cas_bypass 0 sky130_fd_pr__cap_mim_m3_1 w=27 l=27 mf=4 m=4
xcas_a 0 cas_gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=100 nf=10 m=15 ad=29 as=34.8 pd=105.8 ps=126.96

* HALF B, 15 UNITS
xfeed_b cas_gate_b vcas_b 0 sky130_fd_pr__res_high_po_1p41 l=0.7
rbypass_b cas_bypass_b cas_gate_b sky130_fd_pr__res_generic_m2 w=1 l=40
xbypass_b cas_bypass_b 0 sky130_fd_pr__cap_mim_m3_1 w=27 l=27 mf=4 m=4
xcas_b 0 cas_gate_b 0 0 sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=100 nf=10 m=15 ad=29 as=34.8 pd=105.8 ps=126.96

* REPLICA, 38 UNITS
xfeed_rep rep_cas_gate vcas_rep 0 sky130_fd_pr__res_high_po_1p41 l=0.7
xbypass_rep rep_cas_gate 0 sky130_fd_pr__cap_mim_m3_1 w=27 l=27 mf=2 m=2
xcas_rep 0 rep_cas_gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=100 nf=10 m=38 ad=29 as=34.8 pd=105.8 ps=126.96

* CONTROLS
* Both pairs start off. Each turns on break-before-make, its pull-down released 0.3 ns before
* its pass switch closes: the replica at 100 ns, half B at 600 ns.
vrep_off rep_off 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
vrep_on_n rep_on_n 0 pwl(0 {vdd} 100.3n {vdd} 100.4n 0)
vb_off b_off 0 pwl(0 {vdd} 600n {vdd} 600.1n 0)
vb_on_n b_on_n 0 pwl(0 {vdd} 600.3n {vdd} 600.4n 0)

.control
save vcas cas_gate vcas_rep rep_cas_gate
tran 0.1n 1200n 0 0.2n

* REPLICA ON
* Settling runs from the first edge, the pull-down's release.
meas tran vcas_before find v(vcas) at=99n
meas tran gate_before find v(cas_gate) at=99n
meas tran vcas_high max v(vcas) from=100n to=500n
meas tran vcas_low min v(vcas) from=100n to=500n
meas tran gate_high max v(cas_gate) from=100n to=500n
meas tran gate_low min v(cas_gate) from=100n to=500n
let vcas_kick_mv = 1e3*max(max(vcas_high-vcas_before, vcas_before-vcas_low), max(gate_high-gate_before, gate_before-gate_low))

meas tran vcas_on find v(vcas) at=500n
meas tran rep_on find v(vcas_rep) at=500n
meas tran rep_gate_on find v(rep_cas_gate) at=500n
let vcas_rep_error_mv = 1e3*(rep_on-vcas_on)

let rep_error = abs(v(vcas_rep)-rep_on)
let rep_gate_error = abs(v(rep_cas_gate)-rep_gate_on)
let rep_settled = -1
let rep_gate_settled = -1
meas tran rep_settled when rep_error=5m fall=last from=100n to=500n
meas tran rep_gate_settled when rep_gate_error=5m fall=last from=100n to=500n
print vcas_rep_error_mv vcas_kick_mv
if rep_settled gt 0 and rep_gate_settled gt 0
  let rep_settle_ns = 1e9*(max(rep_settled, rep_gate_settled)-100n)
  print rep_settle_ns
else
  echo "rep_settle_ns = failed, no settling point found"
end

* HALF B ON
meas tran vcas_end find v(vcas) at=1200n
meas tran gate_end find v(cas_gate) at=1200n
meas tran vcas_least min v(vcas) from=600n to=1200n
meas tran gate_least min v(cas_gate) from=600n to=1200n
let b_on_vcas_dip_mv = 1e3*(vcas_end-vcas_least)
let b_on_cas_gate_dip_mv = 1e3*(gate_end-gate_least)
print b_on_vcas_dip_mv b_on_cas_gate_dip_mv

let vcas_error = abs(v(vcas)-vcas_end)
let gate_error = abs(v(cas_gate)-gate_end)
let vcas_1mv = -1
let vcas_5mv = -1
let gate_1mv = -1
let gate_5mv = -1
meas tran vcas_1mv when vcas_error=1m fall=last from=600n
meas tran vcas_5mv when vcas_error=5m fall=last from=600n
meas tran gate_1mv when gate_error=1m fall=last from=600n
meas tran gate_5mv when gate_error=5m fall=last from=600n
if vcas_1mv gt 0 and vcas_5mv gt 0 and gate_1mv gt 0 and gate_5mv gt 0
  let b_on_vcas_settle_1mv_ns = 1e9*(vcas_1mv-600n)
  let b_on_vcas_settle_5mv_ns = 1e9*(vcas_5mv-600n)
  let b_on_cas_gate_settle_1mv_ns = 1e9*(gate_1mv-600n)
  let b_on_cas_gate_settle_5mv_ns = 1e9*(gate_5mv-600n)
  print b_on_vcas_settle_1mv_ns b_on_vcas_settle_5mv_ns b_on_cas_gate_settle_1mv_ns b_on_cas_gate_settle_5mv_ns
else
  echo "b_on_cas_gate_settle_1mv_ns = failed, no settling point found"
end
.endc
.end
