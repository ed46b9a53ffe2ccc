* cueshift-ldo regulation: enable, 0.5 mA, step to 5 mA, step back, 15 mA overload pulse

.include ip/ldo.spice
.include benches/harness.inc

* ENABLE: LOW WHILE THE COUNTER RESETS, HIGH FROM 101 NS
Ven en_s 0 PWL(0 0 100n 0 101n {vdd})

* HOLD
Vhold hold_s 0 0
Rhold hold_s hold 1k

* REGULATOR
Xldo vin 0 vref vout vout en clk hold ldo
Vsense vout vload 0

Iprog vprog prog PWL(0 50u 4u 50u 4.1u 500u 7u 500u 7.1u 50u 10u 50u 10.1u 1.5m 11u 1.5m 11.1u 50u)

.save v(vout) v(vin) v(xldo.vg) i(Vsense)
.tran 1n 11.5u
.control
run
wrdata regulation.txt v(vout) i(Vsense)
let vsg = v(vin) - v(xldo.vg)
meas tran vsg_max_v max vsg from=0.1u to=11.5u

* final values of each state
meas tran v_light1 avg v(vout) from=3.2u to=4u
meas tran v_heavy avg v(vout) from=6.2u to=7u
meas tran v_light2 avg v(vout) from=9.2u to=10u
meas tran i_light avg i(Vsense) from=3.2u to=4u
meas tran i_heavy avg i(Vsense) from=6.2u to=7u

* error over the final-value windows, ripple included
meas tran e1_hi max v(vout) from=3.2u to=4u
meas tran e1_lo min v(vout) from=3.2u to=4u
meas tran e2_hi max v(vout) from=6.2u to=7u
meas tran e2_lo min v(vout) from=6.2u to=7u
meas tran e3_hi max v(vout) from=9.2u to=10u
meas tran e3_lo min v(vout) from=9.2u to=10u
let err = max(max(abs(e1_hi - 0.8), abs(e1_lo - 0.8)), max(max(abs(e2_hi - 0.8), abs(e2_lo - 0.8)), max(abs(e3_hi - 0.8), abs(e3_lo - 0.8))))
let vout_err_mv = 1e3 * err
echo "vout_err_mv = $&vout_err_mv"

let load_reg = 1e3 * abs(v_light1 - v_heavy) / (1e3 * abs(i_heavy - i_light))
echo "load_reg_mv_per_ma = $&load_reg"

* ripple over four whole pump cycles at 5 mA
let ripple_mv = 1e3 * (e2_hi - e2_lo)
echo "ripple_mv = $&ripple_mv"

* settling: last time outside 5 mV of the final value, after each edge
let t = time
let out_up = (abs(v(vout) - v_heavy) gt 5m) * (t ge 4u) * (t le 6.2u)
let out_dn = (abs(v(vout) - v_light2) gt 5m) * (t ge 7u) * (t le 9.2u)
let s_up = vecmax(out_up * (t - 4u))
let s_dn = vecmax(out_dn * (t - 7u))
let settle_us = 1e6 * max(s_up, s_dn)
echo "settle_us = $&settle_us"

meas tran vmin_step min v(vout) from=4u to=6.2u
let undershoot_mv = 1e3 * (v_light1 - vmin_step)
echo "undershoot_mv = $&undershoot_mv"
meas tran vmax_release max v(vout) from=7u to=9.2u
let release_overshoot_mv = 1e3 * (vmax_release - v_heavy)
echo "release_overshoot_mv = $&release_overshoot_mv"

* enable overshoot above the regulated value
meas tran vmax_en max v(vout) from=0.1u to=4u
let overshoot_mv = 1e3 * (vmax_en - 0.8)
echo "overshoot_mv = $&overshoot_mv"
.endc
.end
