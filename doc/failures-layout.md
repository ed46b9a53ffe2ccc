## Drawn core (ldo_core)

- Symptom: the first `signoff extract signoff/ldo_core.toml ldo_core` failed: ports VIN, VOUT and VSS
  shorted, on the substrate's net.
  Cause: the pass device was placed below the lowest row of buckets, not below the ring of dummy
  units under it, so its VIN and VOUT metal3 straps ran under the dummy plates, which are tied to VSS.
  Fix: the pass device sits 6 um below the dummy row.
- Symptom: DRC failed on the first clean LVS: 23 capm.2b_a in the kit's KLayout deck (MIM bottom
  plate to other metal3, 1.2 um) and 206 capm.11 in Magic's rules (capm to unrelated metal3, 1.34 um).
  Cause: the middle channel's first metal3 track was 1.0 um from the plates of row 1, and the
  bootstrap capacitor's top-plate pad 0.82 um from its own bottom plate.
  Fix: 1.6 um between the channel and the plates on both sides; the pad 1.47 um from the plate.
- Symptom: the pump bench printed no p-well or oxide figure on the extracted core ("RHS
  v(xp.xs0.ct) invalid").
  Cause: the bench built its probe names in a while loop, so they could not be mapped onto the
  extracted core's flat names (xs0_ct); the window bench read Vt from a device inside the core,
  and extracted devices are renumbered.
  Fix: the pump bench writes the eight slices' probes out; the window bench reads Vt from one
  finger of the pass device placed in the bench at the same bias.
- Symptom: with the wire-load estimates removed, the pump bench on the schematic of ldo_core
  gave an oxide figure of 1.817 V at typical, VIN 1.8 V (limit 1.8 V) and g_sc 0.92 uS, where the
  schematic with the estimates (commit cfde985) gave 1.674 V and 5.07 uS
  (`signoff sim signoff/ldo.toml pump --corner typical --at vdd=1.8`, with --schematic on the new
  cell). On the extracted core the same run gives 1.549 V and 11.4 uS.
  Cause: not yet shown by a run; the bootstrap nodes lost their estimated loads (Cw_t 8 fF,
  Cw_g 3 fF, Cw_bt 3 fF) and extraction gives them 11 to 15 fF.
  Fix: none in the schematic; the sign-off configurations simulate the extracted core.
- Symptom: core_accuracy missed at fast, 0.5 mA, VIN 1.8 V on the extracted core: 138.4 mV
  (VOUT 0.869 to 0.938 V); the other 11 points of the row gave 7.1 to 22.7 mV
  (`signoff run signoff/ldo_core.toml`, commit 07249bd, extracted ldo_core).
  Cause: not yet shown by a run. The pump bench on the same extracted core gives
  vos_hi_v = -0.069 V at fast and -0.066 V at typical, VIN 1.8 V with VE at 1.70 V (against -0.0004 V
  on the schematic with estimated loads, commit cfde985), and g_sc 12.5 uS against 5.1 uS; so the
  pump loses about 70 mV more at the top of VE than the divider's 0.031*VIN allows for, and VE
  cannot turn the pass device down at light load. Extraction puts 90 fF from each CT to VSS
  (the shield and C's bottom plate over substrate, against 65 fF estimated) and 27 to 30 fF on M
  and BT.
  Fix: not yet.
