cumbodytrim power-up trim
.include $ROOT/spice/cumbodytrim.spice
.include $ROOT/benches/harness.inc

rsrc rf_p 0 50
rload out_p 0 50

.control
tran 0.1n 940n 0 2n
meas tran vdd_level find v(vdd) at=930n
let half = vdd_level/2
meas tran iq_untrimmed avg i(vfeed) from=350n to=395n
meas tran iq avg i(vfeed) from=890n to=935n
meas tran t_start when v(rst_n)=$&half rise=1
meas tran t_done when v(done)=$&half rise=1
meas tran bit4 find v(code4) at=930n
meas tran bit3 find v(code3) at=930n
meas tran bit2 find v(code2) at=930n
meas tran bit1 find v(code1) at=930n
meas tran bit0 find v(code0) at=930n
print vdd_level iq iq_untrimmed t_start t_done bit4 bit3 bit2 bit1 bit0 > trim_values.txt
.endc
.end
