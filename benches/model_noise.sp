* model block: noise of the OTA (referred to its input) and of the reference (VAIN - VR), 10 Hz to 100 kHz
* .noise is a small-signal analysis about the operating point; the pump is clocked, so the
* model's output noise built from these is an estimate. The band lies well inside the loop's
* crossover (the pm bench's tones cross at MHz), where the loop copies the OTA's input noise to
* VOUT at a gain of one. The OTA's output is held at VE_AT through 1 kohm, read across it; the
* bench's resistors are noiseless (noisy=0) so that only the blocks' own devices count. No KLU
* here: it breaks .noise (../shared notes).
Vin vin 0 {vdd} ac 1
Ven en_s 0 {vdd}
Ren en_s en 1k noisy=0
Vp inp 0 0.8 ac 1
Vn inn_s 0 0.8
Rn inn_s inn 1k noisy=0
Vcc cc_s 0 0.8
Rcc cc_s cc 1k noisy=0
Vo outs 0 {ve_at}
Ro out outs 1k noisy=0
Xo vin 0 en en inp inn out cc ota
Xr vin 0 en vr vain rdy offset_ref
Cr vr 0 20f $ wire load est., reference to pump
Ca vain 0 20f $ wire load est., reference to pump
.control
noise v(out, outs) Vp dec 20 10 100k
setplot noise2
let vn_ota = inoise_total
echo "noise_ota_in_v = $&vn_ota"
destroy all
noise v(vain, vr) Vin dec 20 10 100k
setplot noise2
let vn_ref = onoise_total
echo "noise_ref_v = $&vn_ref"
.endc
.end
