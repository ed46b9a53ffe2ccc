* phase generator: recovery of the counter from an illegal state, enabled from the start
* SUPPLY
Vin vin 0 {vdd}
* CLOCK 40 MHz, 150 ps edges, 200 ohm; rising edges at 10 ns + k*25 ns
Vclk clk_s 0 pulse(0 {vdd} 10n 150p 150p 12.35n 25n)
Rclk clk_s clk 200
* EN high and HOLD low throughout: the state an upset or a slow supply ramp leaves
Ven en_s 0 {vdd}
Ren en_s en 1k
Vhold hold_s 0 0
Rhold hold_s hold 1k
X1 vin 0 clk en hold ph1_0 ph1_1 ph1_2 ph1_3 ph1_4 ph1_5 ph1_6 ph1_7
+ ph2_0 ph2_1 ph2_2 ph2_3 ph2_4 ph2_5 ph2_6 ph2_7 phase_gen
* LOADS
XL10 ph1_0 0 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XL11 ph1_1 0 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XL12 ph1_2 0 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XL13 ph1_3 0 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XL14 ph1_4 0 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XL15 ph1_5 0 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XL16 ph1_6 0 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XL17 ph1_7 0 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XL20 ph2_0 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XL21 ph2_1 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XL22 ph2_2 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XL23 ph2_3 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XL24 ph2_4 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XL25 ph2_5 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XL26 ph2_6 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XL27 ph2_7 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* START STATE Q0 Q1 Q2 Q3 = 0 1 0 0, the illegal state farthest from the sequence
* counter slaves hold while CLK is low (S = not Q)
.ic v(x1.q0)=0 v(x1.qb0)={vdd} v(x1.xf0.s)={vdd}
.ic v(x1.q1)={vdd} v(x1.qb1)=0 v(x1.xf1.s)=0
.ic v(x1.q2)=0 v(x1.qb2)={vdd} v(x1.xf2.s)={vdd}
.ic v(x1.q3)=0 v(x1.qb3)={vdd} v(x1.xf3.s)={vdd}
* enable synchroniser already through (its masters hold while CLK is low)
.ic v(x1.xse1.m)={vdd} v(x1.xse1.mb)=0 v(x1.xse1.s)=0 v(x1.e1)={vdd}
.ic v(x1.xse2.m)={vdd} v(x1.xse2.mb)=0 v(x1.xse2.s)=0 v(x1.oe)={vdd}
.save v(vin) v(x1.q0) v(x1.q1) v(x1.q2) v(x1.q3)
.tran 50p 420n
.control
run
let vd = vecmax(v(vin))
let mid = 0.5*vd
* state before the first edge, then 20 ns after each of 16 rising edges
let first = -1
let relapse = 0
let start = -1
let n = 0
while n < 17
  if n = 0
    let ts = 5n
  else
    let ts = 10n + (n - 1)*25n + 20n
  end
  meas tran q0 find v(x1.q0) at=$&ts
  meas tran q1 find v(x1.q1) at=$&ts
  meas tran q2 find v(x1.q2) at=$&ts
  meas tran q3 find v(x1.q3) at=$&ts
  let b0 = q0 gt mid
  let b1 = q1 gt mid
  let b2 = q2 gt mid
  let b3 = q3 gt mid
  * legal Johnson states have at most one change along Q0 Q1 Q2 Q3
  let changes = abs(b0 - b1) + abs(b1 - b2) + abs(b2 - b3)
  if n = 0
    let start = b0 + 2*b1 + 4*b2 + 8*b3
  end
  if changes le 1
    if first < 0
      let first = n
    end
  else
    if first ge 0
      let relapse = 1
    end
  end
  let n = n + 1
end
echo "start_state_code = $&start"
if (start = 2) & (first ge 0) & (relapse = 0)
  echo "recover_clocks = $&first"
else
  echo "recover_clocks: not back in the legal sequence within 16 clocks, or the start state was not 0100"
end
.endc
.end
