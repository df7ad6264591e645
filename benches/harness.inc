* Whole driver on its board, with the bench supply, reference and tester pins
* The deck includes the top cell first, so that the schematic mu row can take a variant.

.include $ROOT/benches/board.inc

.param ovr_en=0 ovr_code=0 trim_start=400n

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
vovr4 ovr4_s 0 dc {vdd*(floor(ovr_code/16)-2*floor(ovr_code/32))}
vovr3 ovr3_s 0 dc {vdd*(floor(ovr_code/8)-2*floor(ovr_code/16))}
vovr2 ovr2_s 0 dc {vdd*(floor(ovr_code/4)-2*floor(ovr_code/8))}
vovr1 ovr1_s 0 dc {vdd*(floor(ovr_code/2)-2*floor(ovr_code/4))}
vovr0 ovr0_s 0 dc {vdd*(ovr_code-2*floor(ovr_code/2))}
rovr4 ovr4_s ovr4 1k
rovr3 ovr3_s ovr3 1k
rovr2 ovr2_s ovr2 1k
rovr1 ovr1_s ovr1 1k
rovr0 ovr0_s ovr0 1k

* TESTER LOADS
cl4 code4 0 2p
cl3 code3 0 2p
cl2 code2 0 2p
cl1 code1 0 2p
cl0 code0 0 2p
cld done 0 2p

* BOARD AND CHIP
xbin rf_p rfin board_in
xbout rfout out_p vdd_feed board_out
x1 rfin rfout vdd 0 iref clk rst_n trim ovr_en ovr4 ovr3 ovr2 ovr1 ovr0
+ code4 code3 code2 code1 code0 done cumbodytrim
