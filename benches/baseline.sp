* cueshift-ldo baseline: the same OTA and pass device without the offset pump, VE on the pass gate

.include benches/harness.inc

* ENABLE: LOW WHILE THE COUNTER RESETS, HIGH FROM 101 NS
Ven en_s 0 PWL(0 0 100n 0 101n {vdd})

* REGULATOR WITHOUT THE PUMP
* CC on VOUT as in the top level, so the Miller capacitor spans the pass device alone
XOTA vin 0 en en vout vref ve vout ota
* the pass device as drawn in ldo_core (XMP), on the OTA output
XPASS vout ve vin vin sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1040 nf=52
+ ad=150.8 pd=1055.08 as=156.6 ps=1095.66
Cw_ve ve 0 70f $ wire load est., OTA to pass gate, 350 um
Cw_vout vout 0 60f $ wire load est., output strap to pin and CC
Vsense vout vload 0

Iprog vprog prog PWL(0 0 100n {iload/10})

.save v(vout) v(ve) v(vin)
.tran 1n 4.5u
.control
run
meas tran e_hi max v(vout) from=3.7u to=4.5u
meas tran e_lo min v(vout) from=3.7u to=4.5u
meas tran ve_end avg v(ve) from=3.7u to=4.5u
let vout_err_mv = 1e3 * max(abs(e_hi - 0.8), abs(e_lo - 0.8))
echo "vout_err_mv = $&vout_err_mv"
echo "ve_v = $&ve_end"
.endc
.end
