cumbodytrim body-bias ladder alone: DC transfer over all 32 codes
* ILAD comes from a PMOS cascode copy of the bias mirror's own ILAD sizes, its gates set by a
* reference pair of the mirror's sizes fed 20 uA. An ideal current would hide both the copy's
* error at each corner and the loss of cascode headroom as the string's top rises, and the full
* scale row needs both. OUT drives the buffer's input device, biased as in the buffer.

.param code=0
.param bit4={floor(code/16)} bit3={floor(code/8)-2*floor(code/16)} bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}

vsup vdd 0 {vdd}

* CURRENT MIRROR REFERENCE
* The mirror's PMOS master pair: the cascode gate sits one resistor drop below the master gate.
iref pcas 0 20u
xref_res pgate pcas 0 sky130_fd_pr__res_high_po w=1 l=20
xref_cas pgate pcas psrc0 vdd sky130_fd_pr__pfet_01v8 l=0.5 w=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xref_main psrc0 pgate vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* ILAD COPY
xcopy_main psrc2 pgate vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xcopy_cas ilad_feed pcas psrc2 vdd sky130_fd_pr__pfet_01v8 l=0.5 w=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
vilad ilad_feed ilad dc 0

* CODE INPUTS
* Logic cell outputs, 1 kohm of drive each
vd4 d4_src 0 {vdd*bit4}
vd3 d3_src 0 {vdd*bit3}
vd2 d2_src 0 {vdd*bit2}
vd1 d1_src 0 {vdd*bit1}
vd0 d0_src 0 {vdd*bit0}
rd4 d4_src d4 1k
rd3 d3_src d3 1k
rd2 d2_src d2 1k
rd1 d1_src d1 1k
rd0 d0_src d0 1k

xlad d4 d3 d2 d1 d0 ilad out vdd 0 bb_ladder

* BUFFER INPUT DEVICE
* One side of the buffer's tail current, 30 uA, into a source that also holds the body.
itail vdd tail 30u
vdrain drain 0 dc 0.4
xinput drain out tail tail sky130_fd_pr__pfet_01v8 l=0.5 w=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

.control
set num_threads=1
save out ilad vilad#branch

* SWEEP
* Running figures are made before the first analysis, so they sit in the const plot that every code's plot sees.
let codes_done = 0
let previous = 0
let out_zero = 0
let out_last = 0
let min_step = 1
let max_step = -1
let full_scale = -1
let top_max = 0
let ilad_min = 1
let ilad_max = 0
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code=$c
  reset
  op
  let out_now = v(out)
  let ilad_now = i(vilad)
  if codes_done gt 0
    let step_now = out_now - previous
    if step_now lt min_step
      let min_step = step_now
    end
    if step_now gt max_step
      let max_step = step_now
    end
  else
    let out_zero = out_now
  end
  if out_now gt full_scale
    let full_scale = out_now
  end
  if v(ilad) gt top_max
    let top_max = v(ilad)
  end
  if ilad_now lt ilad_min
    let ilad_min = ilad_now
  end
  if ilad_now gt ilad_max
    let ilad_max = ilad_now
  end
  let previous = out_now
  let out_last = out_now
  let codes_done = codes_done + 1
end

* FIGURES
let codes = codes_done
let full_scale_v = full_scale
let code0_mv = 1e3*out_zero
let lsb_mv = 1e3*(out_last - out_zero)/31
let min_step_mv = 1e3*min_step
let max_step_mv = 1e3*max_step
let monotonic = (codes_done eq 32) and (min_step gt 0)
let ladder_top_v = top_max
let ilad_min_ua = 1e6*ilad_min
let ilad_max_ua = 1e6*ilad_max
print codes
print full_scale_v
print code0_mv
print lsb_mv
print min_step_mv
print max_step_mv
print monotonic
print ladder_top_v
print ilad_min_ua
print ilad_max_ua
.endc
.end
