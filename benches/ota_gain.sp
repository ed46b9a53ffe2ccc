* ota gain: DC gain loaded and unloaded, at mid-range and at VIN - 0.1 V, gm, clamps, offset, supply current
* SUPPLY AND ENABLE
VIN vin 0 {vdd}
VSUPL vin vinl 0
VSUPU vin vinu 0
VSUPG vin ving 0
VSUPT vin vint 0
VEN en_s 0 {vdd}
REN en_s en 1k
VMID mid 0 {vdd/2}

* INPUTS: INP swept, INN at the 0.8 V reference
VP inp_s 0 0.8 ac 1
RPL inp_s inpl 1k
RPU inp_s inpu 1k
RPT inp_s inpt 1k
VREF ref_s 0 0.8
RNL ref_s innl 1k
RNU ref_s innu 1k
RNG ref_s inng 1k
RNT ref_s innt 1k
VPG inpg_s 0 0.8
RPG inpg_s inpg 1k

* LOADED: pump switched load, 330 kOhm to 0.3 V; CC to 0.8 V
XL vinl 0 en en inpl innl outl ccl ota
RLOAD outl load_s 330k
VLOAD load_s 0 0.3
RCCL ccl cc_s 1k
VCC cc_s 0 0.8

* LOADED AS THE PUMP: 8 uS, 125 kOhm to 0.3 V
XT vint 0 en en inpt innt outt cct ota
RLOADT outt load_s 125k
RCCT cct cc_s 1k

* UNLOADED
XU vinu 0 en en inpu innu outu ccu ota
RCCU ccu cc_s 1k

* OUTPUT HELD AT MID-RANGE: gm and Cc
XG ving 0 en en inpg inng outg ccg ota
VOH outg mid 0
VCCG ccg_s 0 0.8
RCCG ccg ccg_s 1k

.control
save all
dc VP 0.75 0.85 0.5m
meas dc vp_loaded find v(inp_s) when v(outl)=v(mid)
meas dc vp_coarse find v(inp_s) when v(outu)=v(mid)
* LINEAR TOP: slope dOUT/dVin where OUT = VIN - 0.1 V, and the 125 kOhm load at mid-range
let vtop = v(vin)[0] - 0.1
let vmidv = v(mid)[0]
meas dc vp_top_c find v(inp_s) when v(outl)=$&vtop
meas dc vp_top125_c find v(inp_s) when v(outt)=$&vtop
meas dc vp_mid125_c find v(inp_s) when v(outt)=$&vmidv
set vtops = "$&vtop"
set vmids = "$&vmidv"
set vpt = "$&vp_top_c"
set vpt125 = "$&vp_top125_c"
set vpm125 = "$&vp_mid125_c"
let lo = vp_coarse - 0.5m
let hi = vp_coarse + 0.5m
set vpl = "$&vp_loaded"
dc VP $&lo $&hi 2u
meas dc vp_unloaded find v(inp_s) when v(outu)=v(mid)
set vpu = "$&vp_unloaded"
let offset_mv = ($vpl - 0.8) * 1000
set offset_mv = "$&offset_mv"

let lo = $vpt - 1.5m
let hi = $vpt + 1.5m
dc VP $&lo $&hi 10u
let slope = deriv(v(outl))
meas dc gain_top find slope when v(outl)=$vtops
set gain_top_s = "$&gain_top"
let lo = $vpt125 - 1.5m
let hi = $vpt125 + 1.5m
dc VP $&lo $&hi 10u
let slope = deriv(v(outt))
meas dc gain_top125 find slope when v(outt)=$vtops
set gain_top125_s = "$&gain_top125"
let lo = $vpm125 - 1.5m
let hi = $vpm125 + 1.5m
dc VP $&lo $&hi 10u
let slope = deriv(v(outt))
meas dc gain_mid125 find slope when v(outt)=$vmids
set gain_mid125_s = "$&gain_mid125"
let gain_top_db = 20 * log10($gain_top_s)
let gain_top125_db = 20 * log10($gain_top125_s)
let gain_loaded125_db = 20 * log10($gain_mid125_s)
set gain_top_db = "$&gain_top_db"
set gain_top125_db = "$&gain_top125_db"
set gain_loaded125_db = "$&gain_loaded125_db"


alter VP dc = $vpl
alter VPG dc = $vpl
op
let out_loaded_v = v(outl)
let vbn_v = v(xl.vbn)
echo "out_loaded_v = $&out_loaded_v"
echo "vbn_v = $&vbn_v"
ac lin 1 0.01 0.01
let gain_loaded_db = db(v(outl))
set gain_loaded_db = "$&gain_loaded_db"
alter VP ac = 0
alter VPG ac = 1
ac lin 1 1k 1k
let gm_ms = abs(i(VOH)) * 1000
set gm_ms = "$&gm_ms"
let ph_low = cph(i(VOH))
set ph_low = "$&ph_low"
ac lin 1 2meg 2meg
let gm_phase_2mhz_deg = (cph(i(VOH)) - $ph_low) * 180 / pi
set gm_phase_2mhz_deg = "$&gm_phase_2mhz_deg"
alter VPG ac = 0
alter VCCG ac = 1
ac lin 1 10k 10k
let cc_pf = abs(i(VOH)) / (2 * pi * 10k * abs(v(ccg))) * 1e12
let crossover_est_mhz = $gm_ms * 1e-3 / (2 * pi * cc_pf * 1e-12) / 1e6
set cc_pf = "$&cc_pf"
set crossover_est_mhz = "$&crossover_est_mhz"


alter VCCG ac = 0
alter VP ac = 1
alter VP dc = $vpu
op
let out_unloaded_v = v(outu)
let iq_ua = i(VSUPU) * 1e6
set iq_ua = "$&iq_ua"
echo "out_unloaded_v = $&out_unloaded_v"
ac lin 1 0.01 0.01
let gain_unloaded_db = db(v(outu))
set gain_unloaded_db = "$&gain_unloaded_db"

dc VP 0.7 0.9 1m
let out_low_clamp_v = vecmin(v(outu))
let out_high_clamp_v = vecmax(v(outu))
let out_high_loaded_v = vecmax(v(outl))
let out_high_pump_v = vecmax(v(outt))
let out_low_pump_v = vecmin(v(outt))

echo "gain_loaded_db = $gain_loaded_db"
echo "gain_unloaded_db = $gain_unloaded_db"
echo "gain_top_db = $gain_top_db"
echo "gain_top125_db = $gain_top125_db"
echo "gain_loaded125_db = $gain_loaded125_db"
echo "gm_ms = $gm_ms"
echo "cc_pf = $cc_pf"
echo "gm_phase_2mhz_deg = $gm_phase_2mhz_deg"
echo "crossover_est_mhz = $crossover_est_mhz"
echo "iq_ua = $iq_ua"
echo "out_low_clamp_v = $&out_low_clamp_v"
echo "out_high_clamp_v = $&out_high_clamp_v"
echo "out_high_loaded_v = $&out_high_loaded_v"
echo "out_high_pump_v = $&out_high_pump_v"
echo "out_low_pump_v = $&out_low_pump_v"
echo "offset_mv = $offset_mv"
.endc
.end
