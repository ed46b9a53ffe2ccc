* cueshift-ldo start-up from the enable edge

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

Iprog vprog prog {iload/10}

.save v(vout)
.tran 1n 6.6u
.control
run
wrdata startup.txt v(vout)
* last time outside 3 % of 0.8 V, from the enable edge at 100.5 ns
let t = time
let outside = (abs(v(vout) - 0.8) gt 24m) * (t ge 100.5n)
let t_last = vecmax(outside * t)
meas tran v_end avg v(vout) from=6.1u to=6.6u
if abs(v_end - 0.8) lt 24m
  let t_settle_us = 1e6 * (t_last - 100.5n)
  echo "t_settle_us = $&t_settle_us"
else
  echo "VOUT does not settle within 3 % by the end of the run"
end
.endc
.end
