* cueshift-ldo quiescent current at 0.5 mA

.include ip/ldo.spice
.include benches/harness.inc

* HOLD
Vhold hold_s 0 0
Rhold hold_s hold 1k

* REGULATOR
Xldo vin 0 vref vout vout en clk hold ldo
Vsense vout vload 0

Iprog vprog prog PWL(0 0 100n 50u)

.save i(Vin) i(Vsense)
.tran 1n 5.6u
.control
run
* ten whole pump cycles, VREF and EN draw nothing
meas tran i_supply avg i(Vin) from=3.6u to=5.6u
meas tran i_load avg i(Vsense) from=3.6u to=5.6u
let iq_ua = 1e6 * (-i_supply - i_load)
echo "iq_ua = $&iq_ua"
.endc
.end
