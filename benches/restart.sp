cumbodytrim trim restart at the worst TRIM phase after the replica has been off for 1 us
.include $ROOT/spice/cumbodytrim.spice
.include $ROOT/benches/harness.inc

rsrc rf_p 0 50
rload out_p 0 50

.control
* TRIM PULSE
* The power-up trim ends near 880 ns and turns the replica off. TRIM crosses mid-supply 0.5 ns after
* CLK does (1890.25 ns), later than the spread of the two input buffers' delays, so the first
* synchroniser flop misses that edge and TRIM waits a whole period.
let vhigh = @vsup[dc]
alter @vtrim[pwl] = [ 0 0 1890.5n 0 1891n $&vhigh 1950.5n $&vhigh 1951n 0 ]

* CODE WRITTEN BACK
* After the restart the tester copies CODE to OVR_CODE and raises OVR_EN, which turns the replica on
* at the same code, so the main current is read with the replica off and on, each 100 ns after the
* replica switched, since its CS units kick the CS gates as they leave or enter saturation.
alter @eloop4[gain] = 1
alter @eloop3[gain] = 1
alter @eloop2[gain] = 1
alter @eloop1[gain] = 1
alter @eloop0[gain] = 1
alter @vovr[pwl] = [ 0 0 2510n 0 2510.5n $&vhigh ]

save v(vdd) v(trim) v(done) v(code4) v(code3) v(code2) v(code1) v(code0) i(viq)
tran 0.1n 2680n 0 2n
meas tran vdd_level find v(vdd) at=2500n
let half = vdd_level/2
meas tran t_done when v(done)=$&half rise=1
meas tran t_trim when v(trim)=$&half rise=1
meas tran t_restart_done when v(done)=$&half rise=2
meas tran iq avg i(viq) from=2460n to=2505n
meas tran iq_replica_on avg i(viq) from=2630n to=2675n

* CODES
meas tran bit4 find v(code4) at=1885n
meas tran bit3 find v(code3) at=1885n
meas tran bit2 find v(code2) at=1885n
meas tran bit1 find v(code1) at=1885n
meas tran bit0 find v(code0) at=1885n
meas tran restart_bit4 find v(code4) at=2500n
meas tran restart_bit3 find v(code3) at=2500n
meas tran restart_bit2 find v(code2) at=2500n
meas tran restart_bit1 find v(code1) at=2500n
meas tran restart_bit0 find v(code0) at=2500n
print vdd_level t_done t_trim t_restart_done iq iq_replica_on bit4 bit3 bit2 bit1 bit0 restart_bit4 restart_bit3 restart_bit2 restart_bit1 restart_bit0 > restart_values.txt
.endc
.end
