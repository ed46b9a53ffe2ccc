* model block: the offset spread of the OTA and the reference, one operating point, mismatch on
* The model bench writes this deck with the lines between COPY and END COPY repeated once per
* sample, @K@ replaced by the sample's number, and a header with the kit's mismatch switched on
* and a fixed seed: each copy is a separate instance, so each draws its own mismatch. The OTA's
* output is held at VE_AT (the VE of one load) and its inputs at the 0.8 V reference, so its
* output current at zero input gives its offset over gm; each sample holds two OTAs, at the light
* and at the heavy load's VE (VE_L, VE_H). The reference runs enabled, loaded by its wire loads,
* and prints VAIN - VR, the offset that the pump delivers less its loss.
Vin vin 0 {vdd}
Ven en_s 0 {vdd}
Ren en_s en 1k
Vp inp_s 0 0.8
Rp inp_s inp 1k
Vn inn_s 0 0.8
Rn inn_s inn 1k
Vcc cc_s 0 0.8
Rcc cc_s cc 1k
* COPY
Vl@K@ outl@K@ 0 {ve_l}
Xl@K@ vin 0 en en inp inn outl@K@ cc ota
Vh@K@ outh@K@ 0 {ve_h}
Xh@K@ vin 0 en en inp inn outh@K@ cc ota
Xr@K@ vin 0 en vr@K@ vain@K@ rdy@K@ offset_ref
Cr@K@ vr@K@ 0 20f $ wire load est., reference to pump
Ca@K@ vain@K@ 0 20f $ wire load est., reference to pump
* END COPY
* KLU, ngspice's sparse solver: 30 copies make a large, sparse matrix; the same printed values
* as the default solver at typical, in half the time
.options klu
.control
op
* COPY
let i0l = i(Vl@K@)
let i0h = i(Vh@K@)
let dos = v(vain@K@) - v(vr@K@)
echo "sample @K@ i0_light_a = $&i0l i0_heavy_a = $&i0h vos_ref_v = $&dos"
* END COPY
.endc
.end
