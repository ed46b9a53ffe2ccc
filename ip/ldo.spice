.subckt ldo VIN VSS VREF VFB VOUT EN CLK HOLD
* ERROR AMPLIFIER
* Non-inverting input on VFB: VOUT up moves VE up, which lifts VG and turns the pass device down.
* Biased from EN; its output is held at VIN until the reference's RDY, a timer that runs once the
* reference's loop does, so VOUT does not rise while VR and VAIN are still starting.
XOTA VIN VSS EN RDY VFB VREF VE VOUT ota

* OFFSET REFERENCE
XREF VIN VSS EN VR VAIN RDY offset_ref

* PHASE GENERATOR
XPG VIN VSS CLK EN HOLD PH1_0 PH1_1 PH1_2 PH1_3 PH1_4 PH1_5 PH1_6 PH1_7
+ PH2_0 PH2_1 PH2_2 PH2_3 PH2_4 PH2_5 PH2_6 PH2_7 phase_gen

* OFFSET PUMP AND PASS DEVICE, DRAWN AS ONE CELL
* The pump runs from EN and charges its buckets while the pass gate is held off until RDY.
XCORE VIN VSS RDY VE VG VR VAIN VOUT PH1_0 PH1_1 PH1_2 PH1_3 PH1_4 PH1_5 PH1_6 PH1_7
+ PH2_0 PH2_1 PH2_2 PH2_3 PH2_4 PH2_5 PH2_6 PH2_7 ldo_core

* WIRE LOADS
Cw_ve VE VSS 30f $ wire load est., OTA to pump, 150 um
Cw_vr VR VSS 20f $ wire load est., reference to pump, 100 um
Cw_vain VAIN VSS 20f $ wire load est., reference to pump, 100 um
Cw_rdy RDY VSS 20f $ wire load est., reference to amplifier and core, 100 um
Cw_vfb VFB VSS 20f $ wire load est., sense line
Cw_ph1_0 PH1_0 VSS 15f $ wire load est., phase bus, 80 um each
Cw_ph1_1 PH1_1 VSS 15f
Cw_ph1_2 PH1_2 VSS 15f
Cw_ph1_3 PH1_3 VSS 15f
Cw_ph1_4 PH1_4 VSS 15f
Cw_ph1_5 PH1_5 VSS 15f
Cw_ph1_6 PH1_6 VSS 15f
Cw_ph1_7 PH1_7 VSS 15f
Cw_ph2_0 PH2_0 VSS 15f
Cw_ph2_1 PH2_1 VSS 15f
Cw_ph2_2 PH2_2 VSS 15f
Cw_ph2_3 PH2_3 VSS 15f
Cw_ph2_4 PH2_4 VSS 15f
Cw_ph2_5 PH2_5 VSS 15f
Cw_ph2_6 PH2_6 VSS 15f
Cw_ph2_7 PH2_7 VSS 15f
.ends ldo
