* ota start-up: bias current after the enable edge and after a slow supply ramp
* ENABLE EDGE, VIN AT VDD
VINA vina_s 0 {vdd}
VAMA vina_s vina 0
VENA ena_s 0 PWL(0 0 1u 0 1.1u {vdd})
RENA ena_s ena 1k
XA vina 0 ena ena inpa inna outa cca ota

* SUPPLY RAMP 0 TO VDD IN 5 US, EN FOLLOWING VIN
VINB vinb_s 0 PWL(0 0 0.5u 0 5.5u {vdd})
VAMB vinb_s vinb 0
RENB vinb_s enb 1k
XB vinb 0 enb enb inpb innb outb ccb ota

* SUPPLY LEVEL FOR THE RAMP TIMING
VLEVEL level 0 {vdd}
RLEVEL level 0 1meg

* LOADS
* INP at the 0.8 V reference, INN from OUT (unity follower), so OUT settles inside its range
VREF ref_s 0 0.8
RPA ref_s inpa 10k
RPB ref_s inpb 10k
RNA outa inna 10k
RNB outb innb 10k
VCC cc_s 0 0.8
RCA cca cc_s 1k
RCB ccb cc_s 1k
XLA1 outa 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XLA2 outa 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XLA3 outa 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XLA4 outa 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XLB1 outb 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XLB2 outb 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XLB3 outb 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XLB4 outb 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* trapezoidal ringing on the supply current would fake late crossings
.option method=gear
.save vama#branch vamb#branch v(outa) v(outb) v(level)
.tran 5n 12u
.control
run
let ia = vama#branch
let ib = vamb#branch
meas tran iq_off avg ia from=0.5u to=0.95u
meas tran final_a avg ia from=11u to=12u
meas tran final_b avg ib from=11u to=12u
let level_a = 0.9 * final_a
let level_b = 0.9 * final_b
let t_a = -1
let t_b = -1
meas tran t_a when ia=level_a rise=last
meas tran t_b when ib=level_b rise=last
let t_edge = 1.05u
let vdd_level = v(level)
let t_vin = 0.5u + 5u * 1.1 / vdd_level[0]
let iq_off_na = iq_off * 1e9
let iq_final_ua = final_a * 1e6
let iq_final_ramp_ua = final_b * 1e6
echo "iq_off_na = $&iq_off_na"
echo "iq_final_ua = $&iq_final_ua"
echo "iq_final_ramp_ua = $&iq_final_ramp_ua"
* a bias that never starts settles at leakage, whose 90% point is crossed at once: require a running bias
let running = (final_a gt 10u) & (final_b gt 10u)
let crossed = (t_a gt 0) & (t_b gt 0)
if running & crossed
  let t_enable_us = (t_a - t_edge) * 1e6
  let t_ramp_us = (t_b - t_vin) * 1e6
  let t_start_us = t_enable_us
  if t_ramp_us > t_enable_us
    let t_start_us = t_ramp_us
  end
  echo "t_enable_us = $&t_enable_us"
  echo "t_ramp_us = $&t_ramp_us"
  echo "t_start_us = $&t_start_us"
end
.endc
.end
