* model block: the OTA with its output held at VE, small signal and large signal
* VE_AT is set by the model bench: the VE that the regulator needs at one load. Inputs at the
* 0.8 V reference through 1 kohm, CC at VOUT (0.8 V), RDY high (reference ready). Prints gm and
* the output conductance at 1 Hz and the current at zero input, and writes the output current
* against the non-inverting input, -20 to +40 mV about the reference, for the large-signal balance.
Vin vin 0 {vdd}
Ven en_s 0 {vdd}
Ren en_s en 1k
Vp inp_s 0 0.8 ac 1
Rp inp_s inp 1k
Vn inn_s 0 0.8
Rn inn_s inn 1k
Vcc cc_s 0 0.8
Rcc cc_s cc 1k
Vo out 0 {ve_at} ac 0
Xo vin 0 en en inp inn out cc ota
.control
op
let iout0 = i(Vo)
echo "iout0_a = $&iout0"
ac lin 1 1 1
let gm_s = abs(i(Vo))
echo "gm_s = $&gm_s"
alter Vp ac = 0
alter Vo ac = 1
ac lin 1 1 1
let gout_s = abs(i(Vo))
echo "gout_s = $&gout_s"
dc Vp 0.78 0.84 0.0001
wrdata ota_dc.txt i(Vo)
.endc
.end
