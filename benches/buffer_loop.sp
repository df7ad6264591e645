cumbodytrim body-bias buffer loop gain and half-scale settling
* The loop is broken at INN, so PW keeps its bypass, junctions and buffer output on one side.

.param code=16 swing=0 lbreak=1e6 cbreak=1e3
.param bit4={floor(code/16)} bit3={floor(code/8)-2*floor(code/16)} bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}

vsup vdd 0 {vdd}
iref 0 iref 100u
vout vdd out dc 0
vrep rep 0 {vdd-0.5}
rin in 0 50

* CODE INPUTS
* Only D4 steps, so swing=1 at code 8 gives the 8 to 24 step and back.
vd4 d4 0 pulse({vdd*bit4} {vdd*(bit4+swing)} 20n 150p 150p 99.85n 400n)
vd3 d3 0 {vdd*bit3}
vd2 d2 0 {vdd*bit2}
vd1 d1 0 {vdd*bit1}
vd0 d0 0 {vdd*bit0}

xbias iref vg vbn vcas vcas_b vcas_rep icmp ibuf icomp ilad 0 0 0 0 vdd 0 bias_mirror
xlad d4 d3 d2 d1 d0 ilad bbin vdd 0 bb_ladder
xbuf bbin inn pw ibuf vdd 0 bb_buffer
xpa in vg vcas vcas_b vcas_rep pw out rep vdd 0 0 0 pa_core
xdpw pw vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=2536 perim=203
* Loads in place of the comparator's sense resistor and bias diode
rcmp vdd icmp 5k
ricomp icomp 0 35k

* LOOP BREAK
lbrk pw inn {lbreak}
cbrk inn stim {cbreak}
vstim stim 0 dc 0 ac 1

.control
save pw inn bbin

* DC ERROR AT MID-CODE
op
let dc_error_mv = 1e3*(v(pw)-v(bbin))
print dc_error_mv

* LOOP GAIN
set pm_failed = 0
foreach c 1 16 31
  alterparam code=$c
  reset
  ac dec 40 100 2g
  let loop = -v(pw)/v(inn)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  let fu = -1
  let phase_fu = 0
  if loop_db[0] gt 0 and loop_db[length(loop_db)-1] lt 0
    meas ac fu when loop_db=0 cross=1
    meas ac phase_fu find loop_deg at=fu
  end
  if fu gt 0
    let pm = 180+phase_fu
    set pm_$c = "$&pm"
    set fu_$c = "$&fu"
    echo "pm_code$c = $&pm"
  else
    set pm_failed = 1
    echo "pm_code$c = failed, no unity-gain crossing"
  end
end
if $pm_failed eq 0
  let ugf_mhz = $fu_16/1e6
  let pm_deg = $pm_1
  if $pm_16 lt pm_deg
    let pm_deg = $pm_16
  end
  if $pm_31 lt pm_deg
    let pm_deg = $pm_31
  end
  print ugf_mhz pm_deg
else
  echo "pm_deg = failed"
end

* HALF-SCALE STEP
* The loop is closed again with a short break inductor and an open break capacitor.
alterparam code=8
alterparam swing=1
alterparam lbreak=1e-12
alterparam cbreak=1e-18
reset
save pw
tran 20p 220n 0 100p
meas tran pw_high find v(pw) at=118n
meas tran pw_low find v(pw) at=218n
let lsb_eighth = (pw_high-pw_low)/128
let error_up = abs(v(pw)-pw_high)/lsb_eighth
let error_down = abs(v(pw)-pw_low)/lsb_eighth
let settled_up = -1
let settled_down = -1
meas tran settled_up when error_up=1 fall=last from=20n to=118n
meas tran settled_down when error_down=1 fall=last from=120n to=218n
if settled_up gt 0 and settled_down gt 0
  let settle_up_ns = 1e9*(settled_up-20.075n)
  let settle_down_ns = 1e9*(settled_down-120.075n)
  let settle_ns = settle_up_ns
  if settle_down_ns gt settle_ns
    let settle_ns = settle_down_ns
  end
  print settle_up_ns settle_down_ns settle_ns
else
  echo "settle_ns = failed, no settling point found"
end
.endc
.end
