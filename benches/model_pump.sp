* model block: the pump's delivered offset, mean current from VE and VG ripple at two VE levels,
* and VG's response to the VE step between them (the refresh lag)
* VE_A and VE_B are set by the model bench: the VE levels that the regulator needs at the light
* and heavy load. Phases, supply, reference and pass device as in benches/pump.sp (block bench).
* PHASES, non-overlapping, 200 ohm drivers
Vph2_0 ph2s_0 0 PULSE(0 {vdd} 1.5n 0.5n 0.5n 96.5n 200n)
Rph2_0 ph2s_0 ph2_0 200
Vph1_0 ph1s_0 0 PULSE({vdd} 0 0n 0.5n 0.5n 100n 200n)
Rph1_0 ph1s_0 ph1_0 200
Vph2_1 ph2s_1 0 PULSE(0 {vdd} 26.5n 0.5n 0.5n 96.5n 200n)
Rph2_1 ph2s_1 ph2_1 200
Vph1_1 ph1s_1 0 PULSE({vdd} 0 25n 0.5n 0.5n 100n 200n)
Rph1_1 ph1s_1 ph1_1 200
Vph2_2 ph2s_2 0 PULSE(0 {vdd} 51.5n 0.5n 0.5n 96.5n 200n)
Rph2_2 ph2s_2 ph2_2 200
Vph1_2 ph1s_2 0 PULSE({vdd} 0 50n 0.5n 0.5n 100n 200n)
Rph1_2 ph1s_2 ph1_2 200
Vph2_3 ph2s_3 0 PULSE(0 {vdd} 76.5n 0.5n 0.5n 96.5n 200n)
Rph2_3 ph2s_3 ph2_3 200
Vph1_3 ph1s_3 0 PULSE({vdd} 0 75n 0.5n 0.5n 100n 200n)
Rph1_3 ph1s_3 ph1_3 200
Vph2_4 ph2s_4 0 PULSE(0 {vdd} 101.5n 0.5n 0.5n 96.5n 200n)
Rph2_4 ph2s_4 ph2_4 200
Vph1_4 ph1s_4 0 PULSE({vdd} 0 100n 0.5n 0.5n 100n 200n)
Rph1_4 ph1s_4 ph1_4 200
Vph2_5 ph2s_5 0 PULSE(0 {vdd} 126.5n 0.5n 0.5n 96.5n 200n)
Rph2_5 ph2s_5 ph2_5 200
Vph1_5 ph1s_5 0 PULSE({vdd} 0 125n 0.5n 0.5n 100n 200n)
Rph1_5 ph1s_5 ph1_5 200
Vph2_6 ph2s_6 0 PULSE(0 {vdd} 151.5n 0.5n 0.5n 96.5n 200n)
Rph2_6 ph2s_6 ph2_6 200
Vph1_6 ph1s_6 0 PULSE({vdd} 0 150n 0.5n 0.5n 100n 200n)
Rph1_6 ph1s_6 ph1_6 200
Vph2_7 ph2s_7 0 PULSE(0 {vdd} 176.5n 0.5n 0.5n 96.5n 200n)
Rph2_7 ph2s_7 ph2_7 200
Vph1_7 ph1s_7 0 PULSE({vdd} 0 175n 0.5n 0.5n 100n 200n)
Rph1_7 ph1s_7 ph1_7 200
* VIN stiff: the pass device draws its current from the same pin
Vin vin_s 0 {vdd}
Rin vin_s vin 0.1
Ven en_s 0 {vdd}
Ren en_s en 1k
Vve ve_s 0 PWL(0 {ve_a} 2u {ve_a} 2.01u {ve_b} 4u {ve_b})
Vam ve_s ve_m 0
Rve ve_m ve 100
* REFERENCE, enabled with the pump; its RDY releases the pass gate as in the regulator
Xref vin 0 en vr vain rdy offset_ref
Cw_vr vr 0 20f $ wire load est., reference to pump, 100 um
Cw_vain vain 0 20f $ wire load est., reference to pump, 100 um
Cw_rdy rdy 0 20f $ wire load est., reference to core
* NEXT STAGE: the pass device inside the core, VOUT held at 0.8 V
Vop vop_s 0 0.8
Rop vop_s vout 0.1
Xp vin 0 rdy ve vg vr vain vout ph1_0 ph1_1 ph1_2 ph1_3 ph1_4 ph1_5 ph1_6 ph1_7
+ ph2_0 ph2_1 ph2_2 ph2_3 ph2_4 ph2_5 ph2_6 ph2_7 ldo_core
.save i(vam) v(vg) v(ve)
.options klu
.tran 1n 4u
.control
run
* four whole pump cycles at each level, 1.2 us after each VE edge
meas tran i_a avg i(vam) from=1.2u to=2.0u
meas tran i_b avg i(vam) from=3.2u to=4.0u
meas tran vg_a avg v(vg) from=1.2u to=2.0u
meas tran vg_b avg v(vg) from=3.2u to=4.0u
meas tran ve_a_v avg v(ve) from=1.2u to=2.0u
meas tran ve_b_v avg v(ve) from=3.2u to=4.0u
meas tran vg_pp_b pp v(vg) from=3.2u to=4.0u
echo "pump_ve_a = $&ve_a_v"
echo "pump_ve_b = $&ve_b_v"
echo "pump_vg_a = $&vg_a"
echo "pump_vg_b = $&vg_b"
echo "pump_i_a = $&i_a"
echo "pump_i_b = $&i_b"
echo "pump_vg_pp_b = $&vg_pp_b"
wrdata pump_step.txt v(vg) v(ve)
.endc
.end
