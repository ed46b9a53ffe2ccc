* cueshift-ldo line regulation and line transient: VIN to the other end of 1.2 to 1.8 V and back

.include ip/ldo.spice
.include ip/ota.spice
.include ip/offset_ref.spice
.include ip/phase_gen.spice
.include benches/harness.inc

* ENABLE: HIGH FROM THE START, AT VIN
* Started from a DC solution near the operating point, as benches/steady.sp is (its comment says
* what is set and why): VOUT is within 0.3 mV of its final band from 0.5 to 1.5 us on. EN steps
* with VIN, as EN at {vdd} does in every other bench: the amplifier is biased from EN, and with EN
* left at 1.2 V while VIN stepped to 1.8 V, VOUT settled 8.6 mV above the 0.8067 V that it holds
* at VIN 1.8 V with EN at 1.8 V (typical, 5 mA), while it came back to the same value at 1.2 V.
Ven en_s 0 PWL(0 {vdd} 1.7u {vdd} 2.7u {3.0 - vdd} 4.5u {3.0 - vdd} 5.5u {vdd})

* HOLD
Vhold hold_s 0 0
Rhold hold_s hold 1k

* LINE STEP: IN SERIES AFTER THE HARNESS'S SOURCE RESISTANCE, 1 US EDGES
* VIN = {vdd} + the step, which goes to the other end of 1.2 to 1.8 V: at vdd 1.2 up to 1.8 V
* and back, at vdd 1.8 down to 1.2 V and back. Run it at vdd 1.2 or 1.8 only (make curves does):
* at a corner's own 1.1 V the step would take VIN to 1.9 V, beyond the specification's range.
* Settled windows of whole pump cycles (200 ns each): 1.3 to 1.7 us before the first edge, then
* 3.7 to 4.5 us and 6.5 to 7.3 us, each from 1 us after the edge before it (at typical, 5 mA and
* VIN 1.2 V the cycle means from 3.4 us on were within the 1 mV that runs at VIN 1.8 V scatter by).
Vstep vinr vin PWL(0 0 1.7u 0 2.7u {3.0 - 2*vdd} 4.5u {3.0 - 2*vdd} 5.5u 0)

* CLOCK AT VIN'S SWING
* The harness's clock swings {vdd}, the starting VIN, as it does at the fixed VIN of every other
* bench. Two inverters on the stepped VIN keep the clock at VIN's swing, as a clock buffer in
* VIN's domain would; the first one's pull-down is the stronger, so a 1.2 V high still switches
* it at VIN 1.8 V.
Xcb1n clkb clk 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcb1p clkb clk vinr vinr sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcb2n clkr clkb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcb2p clkr clkb vinr vinr sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* REGULATOR
Xldo vinr 0 vref vout vout en clkr hold ldo
Vsense vout vload 0

Iprog vprog prog {iload/10}

.ic v(vout)=0.8 v(xldo.ve)={vdd - 0.05 - 60*iload} v(xldo.vg)={vdd - 0.05 - 60*iload}
.save v(vout) v(vinr)
.tran 1n 7.3u
.control
run
wrdata line.txt v(vinr) v(vout)

* settled means over whole pump cycles, before, between and after the steps
meas tran vo1 avg v(vout) from=1.3u to=1.7u
meas tran vo2 avg v(vout) from=3.7u to=4.5u
meas tran vo3 avg v(vout) from=6.5u to=7.3u
meas tran vi1 avg v(vinr) from=1.3u to=1.7u
meas tran vi2 avg v(vinr) from=3.7u to=4.5u
meas tran vi3 avg v(vinr) from=6.5u to=7.3u
let dvo = vo2 - (vo1 + vo3) / 2
let dvi = vi2 - (vi1 + vi3) / 2
let line_reg_mv_per_v = 1e3 * dvo / dvi
echo "line_reg_mv_per_v = $&line_reg_mv_per_v"
* how far the return lands from the start: the settling left in the windows
let line_return_mv = 1e3 * (vo3 - vo1)
echo "line_return_mv = $&line_return_mv"

* line transient: peak VOUT above and below the settled mean before each edge, from the edge to
* the next settled window (the ripple's half swing is included)
meas tran pk1 max v(vout) from=1.7u to=3.7u
meas tran pk2 max v(vout) from=4.5u to=6.5u
meas tran lo1 min v(vout) from=1.7u to=3.7u
meas tran lo2 min v(vout) from=4.5u to=6.5u
let line_overshoot_mv = 1e3 * max(pk1 - vo1, pk2 - vo2)
let line_undershoot_mv = 1e3 * max(vo1 - lo1, vo2 - lo2)
echo "line_overshoot_mv = $&line_overshoot_mv"
echo "line_undershoot_mv = $&line_undershoot_mv"
.endc
.end
