cumbodytrim power-up trim
.include $ROOT/benches/harness.inc

rsrc rf_p 0 50
rload out_p 0 50

.control
tran 0.1n 1000n 0 2n
meas tran vdd_level find v(vdd) at=990n
let half = vdd_level/2
meas tran iq_untrimmed avg i(vfeed) from=350n to=395n
meas tran iq avg i(vfeed) from=950n to=995n
meas tran t_start when v(rst_n)=$&half rise=1
meas tran t_done when v(done)=$&half rise=1
meas tran bit4 find v(code4) at=990n
meas tran bit3 find v(code3) at=990n
meas tran bit2 find v(code2) at=990n
meas tran bit1 find v(code1) at=990n
meas tran bit0 find v(code0) at=990n
let code = 16*(bit4 gt half) + 8*(bit3 gt half) + 4*(bit2 gt half) + 2*(bit1 gt half) + (bit0 gt half)
let iq_ma = 1e3*iq
let iq_error_signed_pct = 100*(iq - 16m)/16m
let iq_error_pct = abs(iq_error_signed_pct)
* A search that ends on a rail has run out of range, so its current is no result.
if (code eq 0) or (code eq 31)
  echo "trim ended at rail code, reported as a failure"
  let iq_error_pct = 100 + iq_error_pct
end
let iq_untrimmed_error_pct = 100*(iq_untrimmed - 16m)/16m
let done_cycles = (t_done - t_start)/20n
print code iq_ma iq_error_signed_pct iq_error_pct iq_untrimmed_error_pct done_cycles
.endc
.end
