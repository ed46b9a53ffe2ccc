* cueshift-ldo steady state: VOUT error at one load

.include ip/ldo.spice
.include ip/ota.spice
.include ip/offset_ref.spice
.include ip/phase_gen.spice
.include benches/harness.inc

* HOLD
Vhold hold_s 0 0
Rhold hold_s hold 1k

* REGULATOR
Xldo vin 0 vref vout vout en clk hold ldo
Vsense vout vload 0

Iprog vprog prog PWL(0 0 100n {iload/10})

.save v(vout)
.tran 1n 4.5u
.control
run
meas tran e_hi max v(vout) from=3.7u to=4.5u
meas tran e_lo min v(vout) from=3.7u to=4.5u
let vout_err_mv = 1e3 * max(abs(e_hi - 0.8), abs(e_lo - 0.8))
echo "vout_err_mv = $&vout_err_mv"
.endc
.end
