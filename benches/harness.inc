* Whole driver on its board, with the bench supply, reference and tester pins
* The deck includes the top cell first, so that the schematic mu row can take a variant.

.include $ROOT/benches/board.inc

.param ovr_en=0 ovr_code=0 gain_lo=0 trim_start=400n

* SUPPLY AND REFERENCE
* The dc values serve operating points; a transient starts from the ramp.
vsup vdd 0 dc {vdd} pwl(0 0 100n {vdd})
vfeed vdd vdd_feed dc 0
iref 0 iref dc 100u pwl(0 0 100n 100u)

* With no supply the p-well has no path to any rail, and the first operating point left it
* anywhere from 0 to 0.34 V, from where some mismatch samples failed to start. It starts discharged.
.ic v(x1.pw)=0

* CLOCK AND TESTER PINS
vclk clk_s 0 pulse(0 {vdd} 10n 0.5n 0.5n 9.5n 20n)
rclk clk_s clk 50
vrst rst_s 0 dc 0 pwl(0 0 {trim_start} 0 {trim_start+1n} {vdd})
rrst rst_s rst_n 1k
vtrim trim_s 0 dc 0
rtrim trim_s trim 1k
vovr ovr_s 0 dc {vdd*ovr_en}
rovr ovr_s ovr_en 1k

* OVR_CODE pins, each a level plus the CODE pin that it copies times the eloop gain (0 unless a
* bench writes the trimmed code back, as a tester can). The copy is held from the rise of OVR_EN,
* since CODE reads 16 during an override.
vovr4 ovr4_s ovr4_l dc {vdd*(floor(ovr_code/16)-2*floor(ovr_code/32))}
vovr3 ovr3_s ovr3_l dc {vdd*(floor(ovr_code/8)-2*floor(ovr_code/16))}
vovr2 ovr2_s ovr2_l dc {vdd*(floor(ovr_code/4)-2*floor(ovr_code/8))}
vovr1 ovr1_s ovr1_l dc {vdd*(floor(ovr_code/2)-2*floor(ovr_code/4))}
vovr0 ovr0_s ovr0_l dc {vdd*(ovr_code-2*floor(ovr_code/2))}
sloop4 code4 hold4 0 ovr_s code_hold
chold4 hold4 0 1p
eloop4 ovr4_l 0 hold4 0 0
sloop3 code3 hold3 0 ovr_s code_hold
chold3 hold3 0 1p
eloop3 ovr3_l 0 hold3 0 0
sloop2 code2 hold2 0 ovr_s code_hold
chold2 hold2 0 1p
eloop2 ovr2_l 0 hold2 0 0
sloop1 code1 hold1 0 ovr_s code_hold
chold1 hold1 0 1p
eloop1 ovr1_l 0 hold1 0 0
sloop0 code0 hold0 0 ovr_s code_hold
chold0 hold0 0 1p
eloop0 ovr0_l 0 hold0 0 0
.model code_hold sw vt={-vdd/2} vh=0 ron=1k roff=1e12
rovr4 ovr4_s ovr4 1k
rovr3 ovr3_s ovr3 1k
rovr2 ovr2_s ovr2 1k
rovr1 ovr1_s ovr1 1k
rovr0 ovr0_s ovr0 1k
vgain gain_s 0 dc {vdd*gain_lo}
rgain gain_s gain_lo 1k

* TESTER LOADS
cl4 code4 0 2p
cl3 code3 0 2p
cl2 code2 0 2p
cl1 code1 0 2p
cl0 code0 0 2p
cld done 0 2p

* BOARD AND CHIP
* viq reads the output stage's current at the RFOUT pin, which the drain feed's current follows only
* after the output network has rung down.
xbin rf_p rfin board_in
xbout rfout out_p vdd_feed board_out
viq rfout rfout_pin dc 0
x1 rfin rfout_pin vdd 0 iref clk rst_n trim ovr_en ovr4 ovr3 ovr2 ovr1 ovr0 gain_lo
+ code4 code3 code2 code1 code0 done cumbodytrim
