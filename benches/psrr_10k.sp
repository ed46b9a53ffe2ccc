* cueshift-ldo supply rejection at 10 kHz: a 20 mV sine on VIN, read by a lock-in over one period

.include ip/ldo.spice
.include ip/ota.spice
.include ip/offset_ref.spice
.include ip/phase_gen.spice
.include benches/harness.inc

* ENABLE: HIGH FROM THE START
* Started from a DC solution near the operating point, as benches/steady.sp is (its comment says
* what is set and why): VOUT is within 0.3 mV of its final band from 0.5 to 1.5 us on. The tone
* starts at 1 us and the lock-in reads one whole period of it, 1.6 to 101.6 us, which also holds
* 500 whole pump cycles (200 ns). 10 kHz needs the 100 us period, so this bench is its own and
* runs at typical only.
Ven en_s 0 {vdd}

* HOLD
Vhold hold_s 0 0
Rhold hold_s hold 1k

* SUPPLY TONE: 20 MV ON TOP OF {vdd}, IN SERIES AFTER THE HARNESS'S SOURCE RESISTANCE
Vtone vinr vin SIN(0 20m 10k 1u)

* REGULATOR
Xldo vinr 0 vref vout vout en clk hold ldo
Vsense vout vload 0

Iprog vprog prog {iload/10}

.ic v(vout)=0.8 v(xldo.ve)={vdd - 0.05 - 60*iload} v(xldo.vg)={vdd - 0.05 - 60*iload}
.save v(vout) v(vinr)
.tran 1n 101.6u
.control
run
* columns for scripts/curves.py lockin: time, VIN at the regulator's pin, VOUT
wrdata psrr.txt v(vinr) v(vout)
meas tran vout_mean avg v(vout) from=1.6u to=101.6u
echo "vout_mean_v = $&vout_mean"
.endc
.end
