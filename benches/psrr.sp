* cueshift-ldo supply rejection at 100 kHz and 1 MHz: two 20 mV sines on VIN, read by a lock-in

.include ip/ldo.spice
.include ip/ota.spice
.include ip/offset_ref.spice
.include ip/phase_gen.spice
.include benches/harness.inc

* ENABLE: HIGH FROM THE START
* Started from a DC solution near the operating point, as benches/steady.sp is (its comment says
* what is set and why): VOUT is within 0.3 mV of its final band from 0.5 to 1.5 us on. Both
* tones start at 1 us; the lock-in (scripts/curves.py lockin) reads 1.6 to 11.6 us, one whole
* period of 100 kHz, ten of 1 MHz and fifty pump cycles (200 ns), and fits a straight line with
* the tones so that what is left of the start does not leak into them. 10 kHz is benches/psrr_10k.sp.
Ven en_s 0 {vdd}

* HOLD
Vhold hold_s 0 0
Rhold hold_s hold 1k

* SUPPLY TONES: 20 MV EACH ON TOP OF {vdd}, IN SERIES AFTER THE HARNESS'S SOURCE RESISTANCE
Vt100k vinr vt SIN(0 20m 100k 1u)
Vt1m vt vin SIN(0 20m 1meg 1u)

* REGULATOR
Xldo vinr 0 vref vout vout en clk hold ldo
Vsense vout vload 0

Iprog vprog prog {iload/10}

.ic v(vout)=0.8 v(xldo.ve)={vdd - 0.05 - 60*iload} v(xldo.vg)={vdd - 0.05 - 60*iload}
.save v(vout) v(vinr)
.tran 1n 11.6u
.control
run
* columns for scripts/curves.py lockin: time, VIN at the regulator's pin, VOUT
wrdata psrr.txt v(vinr) v(vout)
meas tran vout_mean avg v(vout) from=1.6u to=11.6u
echo "vout_mean_v = $&vout_mean"
.endc
.end
