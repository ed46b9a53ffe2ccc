* model block: the pass device's current against its gate drive, VOUT at 0.8 V
* The pass device as ip/ldo_core.spice draws it (XMP, checked equal by tests/test_model.py); the
* core's capacitances do not bear on DC. VG swept through 1 kohm, drain held at 0.8 V.
Vin vin 0 {vdd}
Vg vg_s 0 {vdd}
Rg vg_s vg 1k
Vout vout_s 0 0.8
Vm vout vout_s 0
XMP vout vg vin vin sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1040 nf=52 ad=150.8 pd=1055.08 as=156.6 ps=1095.66
.control
* VG from VSS to the top of any VIN: the model keeps the part where the current rises
dc Vg 0 1.8 2m
let vsg = v(vin) - v(vg)
let ipass = abs(i(Vm))
wrdata pass.txt vsg ipass
.endc
.end
