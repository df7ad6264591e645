cumbodytrim two tones 10 MHz apart at 2.49 and 2.50 GHz after the power-up trim
.include $ROOT/spice/cumbodytrim.spice
.include $ROOT/benches/harness.inc

* RF SOURCE
* Open-circuit peak amplitude of each tone, about -23 dBm available; benches/twotone.sh sets it to
* the model's OFDM drive. The tones start at 900 ns and are read from 1000 to 1100 ns, one period of
* their envelope after the bias has followed it once.
.param tone=0.0448
vamp amp 0 pwl(0 0 899.7n 0 900n {tone})
ramp amp 0 1meg

* TIME GRID
vgrid grid 0 pwl(0 0 8p 1u 16p 0) r=0 td=900n
rgrid grid 0 1k
brf rf_s 0 v = v(amp)*(sin(1.5645131414e10*time) + sin(1.5707963268e10*time))
rsrc rf_s rf_p 50
rload out_p 0 50

.control
tran 0.1n 1100n 0 2n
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
wrdata twotone.txt vs vo
.endc
.end
