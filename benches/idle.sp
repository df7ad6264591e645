cumbodytrim supply power without drive
.include $ROOT/spice/cumbodytrim.spice
.include $ROOT/benches/harness.inc

rsrc rf_p 0 50
rload out_p 0 50

.control
tran 0.1n 1000n 0 2n
meas tran vdd_level find v(vdd) at=990n
meas tran isup avg i(vsup) from=950n to=995n
let pdc_mw = -1e3*vdd_level*isup
print pdc_mw
.endc
.end
