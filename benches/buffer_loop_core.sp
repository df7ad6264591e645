cumbodytrim body-bias buffer alone, loop gain and half-scale settling on the drawn p-well load
* The loop is broken at INN as in the whole driver's bench. Everything beside the buffer is a kit
* device: the ladder is its level behind its output resistance, and PW carries pa_core's bypass,
* junctions and wiring.

.param code=16 swing=0 lbreak=1e6 cbreak=1e3
.param lsb={0.4/31}
* Ladder output resistance at tt by op (string below the tap and five switches): 3.93 kohm at
* code 1, 13.1 kohm at code 16 and 22.9 kohm at code 31. The half-scale step takes code 16's.
.param rlad_l={code < 4 ? 11.2 : (code < 24 ? 40.1 : 70.9)}

vsup vdd 0 {vdd}

* LADDER
vlad lad 0 pulse({lsb*code} {lsb*(code+16*swing)} 20n 150p 150p 99.85n 400n)
xrlad lad bbin 0 sky130_fd_pr__res_high_po w=1 l={rlad_l}

* BUFFER BIAS
* The mirror's cascoded 20 uA copy, from a reference of the mirror's own sizes fed 100 uA
iref 0 iref 100u
xrref ngate iref 0 sky130_fd_pr__res_high_po w=1 l=10
xmref nsrc0 ngate 0 0 sky130_fd_pr__nfet_01v8 l=8 w=40 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmrefc ngate iref nsrc0 0 sky130_fd_pr__nfet_01v8 l=1 w=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmcopy nsrc1 ngate 0 0 sky130_fd_pr__nfet_01v8 l=8 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmcopyc ibuf iref nsrc1 0 sky130_fd_pr__nfet_01v8 l=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

xbuf bbin inn pw ibuf vdd 0 bb_buffer

* P-WELL LOAD
* Bypass of six 26 um units, as pa_core's C5
xc5a pw 0 sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xc5b pw 0 sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xc5c pw 0 sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xc5d pw 0 sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xc5e pw 0 sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xc5f pw 0 sky130_fd_pr__cap_mim_m3_1 w=26 l=26
* Wiring of PW in pa_core's merged extraction (0.63 pF) and the top cell's 60 fF route estimate
xcwire pw 0 sky130_fd_pr__cap_mim_m3_1 w=18.4 l=18.4
* P-well to deep n-well, as in the top cell, behind 20 ohm of the well's spreading resistance.
* The kit's diode has a series resistance below a picoohm, and ngspice turns its round-off into
* steps of about 0.1 mA on whatever node it sits on: on PW directly, that was millivolts of noise.
xrwell pw pw_junction sky130_fd_pr__res_generic_po w=1 l=0.4
xdpw pw_junction vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=2536 perim=203
* CS n+ junctions in PW, summed over pa_core's merged extraction: the 40 units' sources and the
* 30 dummies at VSS, and the 40 units' drains at the cascode sources. rs_int=0 for the same
* reason as above; the kit's own models set it so where they use this diode.
xdsource pw 0 sky130_fd_pr__diode_pw2nd_05v5 area=1205 perim=8082 rs_int=0
xddrain pw cas_source sky130_fd_pr__diode_pw2nd_05v5 area=330 perim=2132 rs_int=0
vcas cas_source 0 0.45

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
* Code 8 to 24 and back, with the loop closed by a short break inductor and an open break capacitor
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
