* cueshift-ldo re-enable: the running regulator disabled for 50 ns at 0.5 mA, then enabled again

.include ip/ldo.spice
.include benches/harness.inc

* ENABLE
* The deck starts from a DC solution with EN high, as the steady deck does (its comment says what
* is set and why), and lets the start settle until 1.7 us. EN then falls for 50 ns, with 1 ns
* edges through the harness's 1 kohm. 50 ns at 0.5 mA was the worst of 50 ns to 1 us at 0.5 and
* 5 mA in a sweep of scratch copies started from the enable edge (circuit of commit b0572a8;
* the sweep's decks and logs were not kept): the reference, the buckets and the ready timer are
* reset, while VOUT has lost only about 0.2 V. With the enable path mended (doc/failures.md),
* copies of this deck at fast, VIN 1.8 V with 50, 200, 500 ns and 1 us off give 11.6 to 11.8 mV
* at 0.5 mA and 9.5 to 9.6 mV at 5 mA: the peak is the settled ripple's top, whatever the width.
Ven en_s 0 PWL(0 {vdd} 1.7u {vdd} 1.701u 0 1.751u 0 1.752u {vdd})

* HOLD
Vhold hold_s 0 0
Rhold hold_s hold 1k

* REGULATOR
Xldo vin 0 vref vout vout en clk hold ldo
Vsense vout vload 0

Iprog vprog prog 50u

.ic v(vout)=0.8 v(xldo.ve)={vdd - 0.08} v(xldo.vg)={vdd - 0.08}
.save v(vout)
.tran 1n 5u
.control
run
* VOUT must be settled within 3 % before the disable and at the end, or the run timed a start-up
* and not a re-enable; the re-enable edge is at 1.7515 us
meas tran v_pre avg v(vout) from=1.5u to=1.7u
meas tran v_end avg v(vout) from=4.8u to=5u
meas tran vmax_re max v(vout) from=1.7515u to=5u
meas tran vmin_re min v(vout) from=1.7u to=5u
* for information: the peak while disabled, before the re-enable edge
meas tran vmax_off max v(vout) from=1.7u to=1.7515u
if abs(v_pre - 0.8) lt 24m and abs(v_end - 0.8) lt 24m
  let overshoot_mv = 1e3 * (vmax_re - 0.8)
  let undershoot_mv = 1e3 * (v_pre - vmin_re)
  * time of the peak from the re-enable edge: the last sample within 0.1 mV of it
  let after = time ge 1.7515u
  let at_peak = after * (v(vout) ge (vmax_re - 0.1m))
  let t_peak_us = 1e6 * (vecmax(at_peak * time) - 1.7515u)
  let off_peak_mv = 1e3 * (vmax_off - 0.8)
  echo "overshoot_mv = $&overshoot_mv"
  echo "off_peak_mv = $&off_peak_mv"
  echo "undershoot_mv = $&undershoot_mv"
  echo "t_peak_us = $&t_peak_us"
else
  echo "VOUT is not within 3 % of 0.8 V before the disable or at the end of the run"
end
.endc
.end
