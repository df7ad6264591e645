cumbodytrim supply power without drive
.include $ROOT/spice/cumbodytrim.spice
.include $ROOT/benches/harness.inc

rsrc rf_p 0 50
rload out_p 0 50

.control
* The low step from 1000 ns, after DONE, read once half A has settled
let vhigh = @vsup[dc]
alter @vgain[pwl] = [ 0 0 1000n 0 1000.5n $&vhigh ]

tran 0.1n 1150n 0 2n
meas tran vdd_level find v(vdd) at=990n
meas tran isup avg i(vsup) from=950n to=995n
meas tran isup_low avg i(vsup) from=1100n to=1145n
let pdc_mw = -1e3*vdd_level*isup
let pdc_low_mw = -1e3*vdd_level*isup_low
let pdc_saving_mw = pdc_mw - pdc_low_mw
print pdc_mw pdc_low_mw pdc_saving_mw
.endc
.end
