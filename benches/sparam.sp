cumbodytrim S-parameters at the trimmed code
.include $ROOT/benches/harness.inc

vp1 rf_p 0 dc 0 ac 1 portnum 1 z0 50
vp2 out_p 0 dc 0 portnum 2 z0 50

.control
tran 0.1n 1000n 0 2n
meas tran vdd_level find v(vdd) at=990n
let half = vdd_level/2
meas tran t_done when v(done)=$&half rise=1
meas tran bit4 find v(code4) at=990n
meas tran bit3 find v(code3) at=990n
meas tran bit2 find v(code2) at=990n
meas tran bit1 find v(code1) at=990n
meas tran bit0 find v(code0) at=990n
let code = 16*(bit4 gt half) + 8*(bit3 gt half) + 4*(bit2 gt half) + 2*(bit1 gt half) + (bit0 gt half)
let done_ns = 1e9*t_done
print code done_ns

* The operating point of .sp sees no logic, so the trimmed code is applied through the override pins.
* Sources and board parts are changed with alter, since a reset would start the logic simulator again.
alter vovr dc = $&vdd_level
let level4 = vdd_level*(bit4 gt half)
let level3 = vdd_level*(bit3 gt half)
let level2 = vdd_level*(bit2 gt half)
let level1 = vdd_level*(bit1 gt half)
let level0 = vdd_level*(bit0 gt half)
alter vovr4 dc = $&level4
alter vovr3 dc = $&level3
alter vovr2 dc = $&level2
alter vovr1 dc = $&level1
alter vovr0 dc = $&level0
op
let iq_sp_ma = 1e3*i(vfeed)
let pw_sp_v = v(x1.pw)
print iq_sp_ma pw_sp_v
sp lin 199 0.1G 10G
let Rbase = 50
wrs2p board_q10.s2p

* Board parts with Q = 10 up to 10 GHz, since the nominal loss flatters mu above the band.
let r_lser = 4*@r.xbin.rlser[resistance]
let r_csh = @r.xbin.rcsh[resistance]/4
let r_lch = 4*@r.xbout.rlch[resistance]
let r_cser = @r.xbout.rcser[resistance]/4
let r_lsh = 4*@r.xbout.rlsh[resistance]
alter r.xbin.rlser resistance = $&r_lser
alter r.xbin.rcsh resistance = $&r_csh
alter r.xbout.rlch resistance = $&r_lch
alter r.xbout.rcser resistance = $&r_cser
alter r.xbout.rlsh resistance = $&r_lsh
sp lin 199 0.1G 10G
let Rbase = 50
wrs2p board_q40.s2p
.endc
.end
