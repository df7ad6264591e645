cumbodytrim compression at 2.5 GHz after the power-up trim
.include $ROOT/spice/cumbodytrim.spice
.include $ROOT/benches/harness.inc

* RF SOURCE
* Open-circuit peak amplitude for -26 to 0 dBm available, in 2 dB steps of 8 ns from 900 ns.
* Each step ramps in its first 0.3 ns, inside the settle time, so no window holds a ramp.
* STEPPED_TONE in measure/rf.py holds the same timing for the scripts that read the steps.
vamp amp 0 pwl(0 0 900n 0 900.3n 0.03170 908n 0.03170 908.3n 0.03991 916n 0.03991 916.3n 0.05024
+ 924n 0.05024 924.3n 0.06325 932n 0.06325 932.3n 0.07962 940n 0.07962 940.3n 0.10024 948n 0.10024
+ 948.3n 0.12619 956n 0.12619 956.3n 0.15887 964n 0.15887 964.3n 0.20000 972n 0.20000
+ 972.3n 0.25179 980n 0.25179 980.3n 0.31698 988n 0.31698 988.3n 0.39905 996n 0.39905
+ 996.3n 0.50238 1004n 0.50238 1004.3n 0.63246)
ramp amp 0 1meg

* TIME GRID
* Breakpoints every 8 ps from 900 ns keep the tone windows finely sampled, while the trim before them runs on the clock edges.
vgrid grid 0 pwl(0 0 8p 1u 16p 0) r=0 td=900n
rgrid grid 0 1k
brf rf_s 0 v = v(amp)*sin(1.5707963268e10*time)
vsense rf_s rf_m dc 0
rsrc rf_m rf_p 50
rload out_p 0 50

.control
tran 0.1n 1012n 0 2n
meas tran vdd_level find v(vdd) at=895n
let half = vdd_level/2
meas tran t_done when v(done)=$&half rise=1
meas tran bit4 find v(code4) at=895n
meas tran bit3 find v(code3) at=895n
meas tran bit2 find v(code2) at=895n
meas tran bit1 find v(code1) at=895n
meas tran bit0 find v(code0) at=895n
let code = 16*(bit4 gt half) + 8*(bit3 gt half) + 4*(bit2 gt half) + 2*(bit1 gt half) + (bit0 gt half)
let done_ns = 1e9*t_done
print code done_ns
set wr_singlescale
set wr_vecnames
let vs = v(rf_s)
let vi = v(rf_p)
let ii = i(vsense)
let vo = v(out_p)
let isup = -i(vsup)
let pw = v(x1.pw)

* OUTPUT DEVICE STRESS
let cs_vds = v(x1.xpa.source_a)
let cs_vgs = v(x1.xpa.gate)
let cs_vgd = v(x1.xpa.gate) - v(x1.xpa.source_a)
let cas_vds = v(rfout) - v(x1.xpa.source_a)
let cas_vgd = v(x1.xpa.cas_gate) - v(rfout)
let cas_vgs = v(x1.xpa.cas_gate) - v(x1.xpa.source_a)
wrdata compression.txt vs vi ii vo isup pw cs_vds cs_vgs cs_vgd cas_vds cas_vgd cas_vgs
.endc
.end
