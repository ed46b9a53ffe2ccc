* model comparison: the whole regulator's load regulation, 0.5 then 5 mA, started near its operating point
* As benches/steady.sp (its comment gives the start and the settling it was checked for), with
* the load stepped from 0.5 to 5 mA at 2.1 us in 0.1 us. Each level's mean VOUT and load current
* over four whole pump cycles, 1.3 us after the start and after the step (the step settles to
* 5 mV in under 0.8 us at every corner: load_step_settling).
* The blocks come from the netlist that signoff supplies; only the top and the harness are included.
.include ip/ldo.spice
.include benches/harness.inc

Ven en_s 0 {vdd}
Vhold hold_s 0 0
Rhold hold_s hold 1k
Xldo vin 0 vref vout vout en clk hold ldo
Vsense vout vload 0
Iprog vprog prog PWL(0 50u 2.1u 50u 2.2u 500u)

.ic v(vout)=0.8 v(xldo.ve)={vdd - 0.08} v(xldo.vg)={vdd - 0.08}
.save v(vout) i(Vsense) v(xldo.ve) v(xldo.vg)
.tran 1n 4.2u
.control
run
meas tran v_l avg v(vout) from=1.3u to=2.1u
meas tran v_h avg v(vout) from=3.4u to=4.2u
meas tran i_l avg i(Vsense) from=1.3u to=2.1u
meas tran i_h avg i(Vsense) from=3.4u to=4.2u
echo "reg_v_l = $&v_l"
echo "reg_v_h = $&v_h"
echo "reg_i_l = $&i_l"
echo "reg_i_h = $&i_h"
meas tran ve_l avg v(xldo.ve) from=1.3u to=2.1u
meas tran ve_h avg v(xldo.ve) from=3.4u to=4.2u
meas tran vg_l avg v(xldo.vg) from=1.3u to=2.1u
meas tran vg_h avg v(xldo.vg) from=3.4u to=4.2u
echo "reg_ve_l = $&ve_l"
echo "reg_ve_h = $&ve_h"
echo "reg_vg_l = $&vg_l"
echo "reg_vg_h = $&vg_h"
.endc
.end
