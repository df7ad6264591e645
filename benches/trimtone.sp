cumbodytrim trim then a small 2.5 GHz tone
.include $ROOT/spice/cumbodytrim.spice
.include $ROOT/benches/harness.inc

* RF SOURCE
* -30 dBm available from 900 ns, after DONE.
vamp amp 0 pwl(0 0 899.7n 0 900n 0.02)
ramp amp 0 1meg

* TIME GRID
* Breakpoints every 8 ps from 900 ns keep the tone windows finely sampled, while the trim before them runs on the clock edges.
vgrid grid 0 pwl(0 0 8p 1u 16p 0) r=0 td=900n
rgrid grid 0 1k
brf rf_s 0 v = v(amp)*sin(1.5707963268e10*time)
rsrc rf_s rf_p 50
rload out_p 0 50

.control
tran 0.1n 911n 0 2n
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
let vo = v(out_p)
wrdata tone.txt vs vo
.endc
.end
