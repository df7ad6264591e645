cumbodytrim power-up trim
.include $ROOT/spice/cumbodytrim.spice
.include $ROOT/benches/harness.inc

rsrc rf_p 0 50
rload out_p 0 50

.control
* GAIN_LO EDGES
* A rise and a fall mid-search, which the latch holds off until DONE, then the low step after the
* high step's reading. The replica and half B each kick the CS gates as their CS units leave
* saturation, so each current is read 100 ns after its change, where it has settled within 0.3%.
let vhigh = @vsup[dc]
alter @vgain[pwl] = [ 0 0 613.3n 0 613.8n $&vhigh 737.1n $&vhigh 737.6n 0 995n 0 995.5n $&vhigh ]

tran 0.1n 1170n 0 2n
meas tran vdd_level find v(vdd) at=985n
let half = vdd_level/2
meas tran iq_untrimmed avg i(viq) from=350n to=395n
meas tran iq avg i(viq) from=945n to=990n
meas tran iq_low avg i(viq) from=1120n to=1165n
meas tran t_start when v(rst_n)=$&half rise=1
meas tran t_done when v(done)=$&half rise=1
meas tran bit4 find v(code4) at=985n
meas tran bit3 find v(code3) at=985n
meas tran bit2 find v(code2) at=985n
meas tran bit1 find v(code1) at=985n
meas tran bit0 find v(code0) at=985n
print vdd_level iq iq_low iq_untrimmed t_start t_done bit4 bit3 bit2 bit1 bit0 > trim_values.txt
.endc
.end
