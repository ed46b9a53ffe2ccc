* ref_startup: offset reference start-up from the enable edge and from a slow supply ramp
* ENABLE EDGE, VIN AT {vdd}
VINA vina_s 0 {vdd}
RINA vina_s vina 1
VENA ena_s 0 PWL(0 0 0.5u 0 0.6u {vdd})
RENA ena_s ena 1k
XRA vina 0 ena vra vaina rdya offset_ref
XCRA vra 0 sky130_fd_pr__cap_mim_m3_1 w=55 l=55
XCAA vaina 0 sky130_fd_pr__cap_mim_m3_1 w=55 l=55

* SUPPLY RAMP 0 TO {vdd} OVER 5 US, EN FOLLOWS VIN
VINB vinb_s 0 PWL(0 0 0.5u 0 5.5u {vdd})
RINB vinb_s vinb 1
RENB vinb enb 1k
XRB vinb 0 enb vrb vainb rdyb offset_ref
XCRB vrb 0 sky130_fd_pr__cap_mim_m3_1 w=55 l=55
XCAB vainb 0 sky130_fd_pr__cap_mim_m3_1 w=55 l=55

.save v(vra) v(vrb) v(vaina) v(vainb) v(vina_s) v(vinb)
.tran 5n 12u 0 5n
.control
run
let t_edge = 0.55u
let vdd_v = vecmax(v(vina_s))
let t_supply = 0.5u + 5u * 1.1 / vdd_v
let ok = 1

* ENABLE EDGE: below 0.04 V (half of VR) counts as not started
meas tran vr_final_a avg v(vra) from=11.5u to=12u
let th_a = 0.9 * vr_final_a
let low_a = (v(vra) lt th_a) * (time gt t_edge)
let t_low_a = vecmax(time * low_a)
if vr_final_a lt 0.04
  echo "enable edge: VR did not start"
  let ok = 0
end
if t_low_a gt 11.4u
  echo "enable edge: VR not settled above 90%"
  let ok = 0
end

* SUPPLY RAMP
meas tran vr_final_b avg v(vrb) from=11.5u to=12u
let th_b = 0.9 * vr_final_b
let low_b = (v(vrb) lt th_b) * (time gt 0.5u)
let t_low_b = vecmax(time * low_b)
if vr_final_b lt 0.04
  echo "supply ramp: VR did not start"
  let ok = 0
end
if t_low_b gt 11.4u
  echo "supply ramp: VR not settled above 90%"
  let ok = 0
end

if ok gt 0
  meas tran t_cross_a when v(vra)=$&th_a rise=last
  meas tran t_cross_b when v(vrb)=$&th_b rise=last
  let t_enable_us = (t_cross_a - t_edge) * 1e6
  let t_ramp_us = (t_cross_b - t_supply) * 1e6
  let t_start_us = t_enable_us
  if t_ramp_us gt t_enable_us
    let t_start_us = t_ramp_us
  end
  echo "t_enable_us = $&t_enable_us"
  echo "t_ramp_us = $&t_ramp_us"
  echo "t_start_us = $&t_start_us"
end
echo "vr_final_v = $&vr_final_a"
wrdata ref_startup_wave.txt v(vra) v(vrb) v(vaina) v(vainb) v(vinb)
.endc
.end
