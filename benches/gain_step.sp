cumbodytrim gain settling after GAIN_LO edges, with a small 2.5 GHz tone
.include $ROOT/spice/cumbodytrim.spice
.include $ROOT/benches/harness.inc

* RF SOURCE
* -30 dBm available from 900 ns, after DONE. GAIN_LO rises at 950 ns and falls at 1100 ns.
vamp amp 0 pwl(0 0 899.7n 0 900n 0.02)
ramp amp 0 1meg

* TIME GRID
vgrid grid 0 pwl(0 0 8p 1u 16p 0) r=0 td=900n
rgrid grid 0 1k
brf rf_s 0 v = v(amp)*sin(1.5707963268e10*time)
rsrc rf_s rf_p 50
rload out_p 0 50

.control
let vhigh = @vsup[dc]
alter @vgain[pwl] = [ 0 0 950n 0 950.5n $&vhigh 1100n $&vhigh 1100.5n 0 ]
tran 0.1n 1250n 0 2n
meas tran vdd_level find v(vdd) at=895n
let half = vdd_level/2
meas tran bit4 find v(code4) at=895n
meas tran bit3 find v(code3) at=895n
meas tran bit2 find v(code2) at=895n
meas tran bit1 find v(code1) at=895n
meas tran bit0 find v(code0) at=895n
let code = 16*(bit4 gt half) + 8*(bit3 gt half) + 4*(bit2 gt half) + 2*(bit1 gt half) + (bit0 gt half)
print code
set wr_singlescale
set wr_vecnames
let vs = v(rf_s)
let vo = v(out_p)
let iq_pin = i(viq)
wrdata gain_step.txt vs vo iq_pin
.endc
.end
