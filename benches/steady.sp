* cueshift-ldo steady state: VOUT error at one load, started near the operating point

.include ip/ldo.spice
.include ip/ota.spice
.include ip/offset_ref.spice
.include ip/phase_gen.spice
.include benches/harness.inc

* ENABLE: HIGH FROM THE START
* No row of this bench times the start (startup and enable_overshoot do, from the enable edge),
* so the deck starts from a DC solution with the regulator enabled: the reference, the ready
* timer and the amplifier solve to their running state, and the counter takes a state that it
* leaves within eight clocks if it is not a legal one (phase_recovery). Only what the DC solution
* cannot give is set: VOUT at 0.8 V on its 200 pF, and VE and VG, which the pump's capacitors
* leave floating, at VIN less a gate drive of 0.08 V at 0.5 mA to 0.35 V at 5 mA. That is below
* what the pass device needs at every locked corner (0.12 to 0.52 V at 0.5 mA, 0.37 to 0.73 V at
* 5 mA), so VOUT first dips and the loop lifts it; a drive above the need would overshoot at
* 0.5 mA, which empties 200 pF slowly. VOUT stays within 0.3 mV of its final band from 0.5 to
* 1.5 us on (the 12 points of core_accuracy and VIN 1.0 V, 2 mA at slow; 3 us copies of this deck
* on commit b0572a8's circuit). The four pump cycles from 1.3 us on read each of the 62 runs of
* this bench within -0.04 to +0.58 mV of the four from 1.7 us on, and every row's worst within
* its noise (doc/ci-time.md); a window from 1.0 us read up to 8.3 mV more at VIN 1.0 V, 2 mA.
* From the enable edge the same deck waited until 3.7 us.
Ven en_s 0 {vdd}

* HOLD
Vhold hold_s 0 0
Rhold hold_s hold 1k

* REGULATOR
Xldo vin 0 vref vout vout en clk hold ldo
Vsense vout vload 0

Iprog vprog prog {iload/10}

.ic v(vout)=0.8 v(xldo.ve)={vdd - 0.05 - 60*iload} v(xldo.vg)={vdd - 0.05 - 60*iload}
.save v(vout)
.tran 1n 2.1u
.control
run
* four whole pump cycles
meas tran e_hi max v(vout) from=1.3u to=2.1u
meas tran e_lo min v(vout) from=1.3u to=2.1u
meas tran vout_avg avg v(vout) from=1.3u to=2.1u
let vout_err_mv = 1e3 * max(abs(e_hi - 0.8), abs(e_lo - 0.8))
echo "vout_err_mv = $&vout_err_mv"
.endc
.end
