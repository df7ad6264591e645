* S-parameter analyses at the trimmed code, shared by the sparam and sparam_schematic decks

* PORTS
vp1 rf_p 0 dc 0 ac 1 portnum 1 z0 50
vp2 out_p 0 dc 0 portnum 2 z0 50

* BARE CORE BYPASS
* The bypass resistors stay at 1 Tohm on the board and close to 1 mohm for the bare core. The bias
* tee is ideal, since it belongs to the bench and not to the design. A 1 F capacitor and a switched
* 1 H inductor took the trim transient to almost four times as many steps, so the capacitor stays
* at 1 fF until the bare core is run, and the inductor sits beside the board's choke for good.
rbypass_in rf_p rfin 1T
rbypass_out out_p tee_block 1T
ctee tee_block rfout 1f
ltee vdd_feed tee_feed 1
rtee tee_feed rfout 1m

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
set gain_lo_high = $&vdd_level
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
let iq_sp_ma = 1e3*i(viq)
let pw_sp_v = v(x1.pw)
print iq_sp_ma pw_sp_v
sp dec 200 0.1G 10G
let Rbase = 50
wrs2p board_q10.s2p

* LOW STEP
* REP_EN is low at an operating point, so the GAIN_LO latch is transparent and the pin sets the step.
alter vgain dc = $gain_lo_high
op
let iq_low_sp_ma = 1e3*i(viq)
print iq_low_sp_ma
sp dec 200 0.1G 10G
let Rbase = 50
wrs2p low_q10.s2p
alter vgain dc = 0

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
sp dec 200 0.1G 10G
let Rbase = 50
wrs2p board_q40.s2p
alter vgain dc = $gain_lo_high
sp dec 200 0.1G 10G
let Rbase = 50
wrs2p low_q40.s2p
alter vgain dc = 0

* Bare core between 50 ohm ports, with the board's parts at the pins and the ports opened
alter r.xbin.rcsh resistance = 1e12
alter r.xbout.rcser resistance = 1e12
alter r.xbout.rlch resistance = 1e12
alter l.xbout.lch inductance = 1e6
alter r.xbout.rlsh resistance = 1e12
alter l.xbout.lsh inductance = 1e6
alter rbypass_in resistance = 1e-3
alter rbypass_out resistance = 1e-3
alter ctee capacitance = 1
op
let iq_core_ma = 1e3*i(viq)
print iq_core_ma
sp dec 200 0.1G 10G
let Rbase = 50
wrs2p core.s2p
alter vgain dc = $gain_lo_high
sp dec 200 0.1G 10G
let Rbase = 50
wrs2p core_low.s2p
.endc
