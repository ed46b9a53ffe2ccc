* window: pass-device gate drive at 0.5 and 5 mA, offset reference outputs, pass gate capacitance
* SUPPLY
VIN vin 0 {vdd}

* PASS DEVICE, VOUT HELD AT 0.8 V
VSG vin gs 0
RG gs g 100
VO vout 0 0.8
* the pump idle: phases low, EN high, so the pass device and the off switches load g
VEN2 en2_s 0 {vdd}
REN2 en2_s en2 1k
XP vin 0 en2 ve g vr vain vout 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 ldo_core
VVE ve_s 0 {vdd/2}
RVE ve_s ve 1k

* ONE FINGER OF THE PASS DEVICE, for its Vt: the extracted core's devices are renumbered
VSGR vin gr 0
VOR voutr 0 0.8
XVT voutr gr vin vin sky130_fd_pr__pfet_01v8_lvt L=0.35 W=5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* OFFSET REFERENCE, ENABLED
* 6 pF on each output stands in for the sampled buckets
VEN en_s 0 {vdd}
REN en_s en 1k
XR vin 0 en vr vain rdy offset_ref
XCR vr 0 sky130_fd_pr__cap_mim_m3_1 w=55 l=55
XCA vain 0 sky130_fd_pr__cap_mim_m3_1 w=55 l=55

.save v(vin) v(g) v(vr) v(vain) i(VO) i(VSG)
.control
dc VSG 0 1.5 2m
let vsg = v(vin) - v(g)
meas dc vsg_light_v find vsg when i(VO)=0.5m
meas dc vsg_heavy_v find vsg when i(VO)=5m
set vsg_light = "$&vsg_light_v"
set vsg_heavy = "$&vsg_heavy_v"

* saturation margin at 5 mA: Vsd - (Vsg - |Vt|)
alter VSG dc = $vsg_heavy
alter VSGR dc = $vsg_heavy
op
let vth_heavy_v = abs(@m.xvt.msky130_fd_pr__pfet_01v8_lvt[vth])
let sat_margin_v = v(vin) - 0.8 - ($vsg_heavy - vth_heavy_v)
echo "vth_heavy_v = $&vth_heavy_v"
echo "sat_margin_v = $&sat_margin_v"
let vr_v = v(vr)
let vain_v = v(vain)
echo "vr_v = $&vr_v"
echo "vain_v = $&vain_v"

* gate capacitance at 0.5 mA
alter VSG dc = $vsg_light
alter VSG ac = 1
ac lin 3 1e5 1e6
let yg = i(VSG) / (v(vin) - v(g))
let cg = imag(yg) / (2 * pi * frequency)
let cgate_pf = abs(cg[1]) * 1e12
echo "cgate_pf = $&cgate_pf"
.endc
.end
