cumbodytrim trim restart at the worst TRIM phase
.include $ROOT/spice/cumbodytrim.spice
.include $ROOT/benches/harness.inc

rsrc rf_p 0 50
rload out_p 0 50

.control
* TRIM PULSE
* TRIM crosses mid-supply 0.5 ns after CLK does (870.25 ns), later than the spread of the two input
* buffers' delays, so the first synchroniser flop misses that edge and TRIM waits a whole period.
let vhigh = @vsup[dc]
alter @vtrim[pwl] = [ 0 0 870.5n 0 871n $&vhigh 930.5n $&vhigh 931n 0 ]

save v(vdd) v(trim) v(done) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 0.1n 1360n 0 2n
meas tran vdd_level find v(vdd) at=1355n
let half = vdd_level/2
meas tran t_done when v(done)=$&half rise=1
meas tran t_trim when v(trim)=$&half rise=1
meas tran t_restart_done when v(done)=$&half rise=2

* CODES
meas tran bit4 find v(code4) at=865n
meas tran bit3 find v(code3) at=865n
meas tran bit2 find v(code2) at=865n
meas tran bit1 find v(code1) at=865n
meas tran bit0 find v(code0) at=865n
meas tran restart_bit4 find v(code4) at=1355n
meas tran restart_bit3 find v(code3) at=1355n
meas tran restart_bit2 find v(code2) at=1355n
meas tran restart_bit1 find v(code1) at=1355n
meas tran restart_bit0 find v(code0) at=1355n
print vdd_level t_done t_trim t_restart_done bit4 bit3 bit2 bit1 bit0 restart_bit4 restart_bit3 restart_bit2 restart_bit1 restart_bit0 > restart_values.txt
.endc
.end
