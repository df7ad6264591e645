cumbodytrim body-bias DAC transfer over all 32 codes
* The ladder drives the buffer into the output stage's p-well as in the pwell bench, one operating point a code.

.param code=0
.param bit4={floor(code/16)} bit3={floor(code/8)-2*floor(code/16)} bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}

vsup vdd 0 {vdd}
iref 0 iref 100u
vout vdd out dc 0
vrep rep 0 {vdd-0.5}
rin in 0 50

* CODE INPUTS
vd4 d4 0 {vdd*bit4}
vd3 d3 0 {vdd*bit3}
vd2 d2 0 {vdd*bit2}
vd1 d1 0 {vdd*bit1}
vd0 d0 0 {vdd*bit0}

xbias iref vg vbn vcas vcas_b vcas_rep icmp ibuf icomp ilad 0 0 0 0 vdd 0 bias_mirror
xlad d4 d3 d2 d1 d0 ilad bbin vdd 0 bb_ladder
xbuf bbin pw_drive pw_drive ibuf vdd 0 bb_buffer
vpw pw_drive pw dc 0
xpa in vg vcas vcas_b vcas_rep pw out rep vdd 0 0 0 pa_core

* P-WELL JUNCTION
* The deep n-well diode sits in the top cell, so it is repeated here.
xdpw pw vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=2536 perim=203

* Loads in place of the comparator's sense resistor and bias diode
rcmp vdd icmp 5k
ricomp icomp 0 35k

.control
set num_threads=1
save pw bbin ilad vpw#branch vout#branch

* SWEEP
* Running figures are made before the first analysis, so they sit in the const plot that every code's plot sees.
let codes_done = 0
let previous = 0
let pw_zero = 0
let pw_last = 0
let iq_zero = 0
let iq_last = 0
let min_step = 1
let max_step = -1
let full_scale = -1
let buffer_error = 0
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code=$c
  reset
  op
  let pw_now = v(pw)
  let error_now = abs(v(pw) - v(bbin))
  echo "pw_code{$c}_v = $&pw_now"
  if codes_done gt 0
    let step_now = pw_now - previous
    if step_now lt min_step
      let min_step = step_now
    end
    if step_now gt max_step
      let max_step = step_now
    end
  else
    let pw_zero = pw_now
    let iq_zero = i(vout)
  end
  if pw_now gt full_scale
    let full_scale = pw_now
  end
  if error_now gt buffer_error
    let buffer_error = error_now
  end
  let previous = pw_now
  let pw_last = pw_now
  let iq_last = i(vout)
  let codes_done = codes_done + 1
end

* FIGURES
let ladder_top_v = v(ilad)
let diode_ua = 1e6*i(vpw)
let full_scale_v = full_scale
let lsb_mv = 1e3*(pw_last - pw_zero)/31
let min_step_mv = 1e3*min_step
let max_step_mv = 1e3*max_step
let buffer_error_mv = 1e3*buffer_error
let iq_code0_ma = 1e3*iq_zero
let iq_code31_ma = 1e3*iq_last
let monotonic = (codes_done eq 32) and (min_step gt 0)
let codes = codes_done
print codes
print full_scale_v
print lsb_mv
print min_step_mv
print max_step_mv
print monotonic
print buffer_error_mv
print ladder_top_v
print diode_ua
print iq_code0_ma
print iq_code31_ma
.endc
.end
