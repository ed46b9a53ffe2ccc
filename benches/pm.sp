* cueshift-ldo phase margin: pump held, multi-tone Middlebrook voltage probe between VOUT and VFB

.include ip/ldo.spice
.include benches/harness.inc

* HOLD
Vhold hold_s 0 PWL(0 0 3.5u 0 3.501u {vdd} 7u {vdd} 7.001u 0 9.5u 0 9.501u {vdd})
Rhold hold_s hold 1k

* REGULATOR
Xldo vin 0 vref vfb vout en clk hold ldo
Vsense vout vload 0

* PROBE: NINE TONES ON 400 KHZ, FROM THE FIRST HOLD EDGE
Vt1 vout p1 SIN(0 1.5m 400k 3.5u)
Vt2 p1 p2 SIN(0 1.5m 800k 3.5u)
Vt3 p2 p3 SIN(0 1.5m 1.2meg 3.5u)
Vt4 p3 p4 SIN(0 1.5m 1.6meg 3.5u)
Vt5 p4 p5 SIN(0 1.5m 2meg 3.5u)
Vt6 p5 p6 SIN(0 1.5m 2.4meg 3.5u)
Vt7 p6 p7 SIN(0 1.5m 3.2meg 3.5u)
Vt8 p7 p8 SIN(0 1.5m 4meg 3.5u)
Vt9 p8 vfb SIN(0 1.5m 6meg 3.5u)

Iprog vprog prog PWL(0 50u 7.1u 50u 7.2u 500u)

.save v(vin) v(vout) v(vfb) v(xldo.ve) v(xldo.vg) v(xldo.ph2_0) v(xldo.ph2_1) v(xldo.ph2_2) v(xldo.ph2_3)
+ v(xldo.ph2_4) v(xldo.ph2_5) v(xldo.ph2_6) v(xldo.ph2_7)
.tran 1n 13u
.control
run
wrdata probe.txt v(vout) v(vfb) v(xldo.ve) v(xldo.vg)

* slices in transfer while held
meas tran vin_held find v(vin) at=6u
let k = 0
let held = 0
while k < 8
  meas tran ph2_mid find v(xldo.ph2_{$&k}) at=6u
  if ph2_mid gt vin_held/2
    let held = held + 1
  end
  let k = k + 1
end
echo "transfer_slices_held = $&held"

* drift of the delivered offset while held: 200 ns means (a pump period, which removes the
* switching spikes) against the first one, 0.1 us after each hold edge
let vos = v(xldo.vg) - v(xldo.ve)
let drift = 0
foreach edge 3.5u 9.5u
  let t0 = $edge + 0.1u
  let t1 = t0 + 0.2u
  meas tran vos_ref avg vos from=$&t0 to=$&t1
  let k = 1
  while k < 16
    let ta = t0 + k * 0.2u
    let tb = ta + 0.2u
    meas tran vos_w avg vos from=$&ta to=$&tb
    if abs(vos_w - vos_ref) > drift
      let drift = abs(vos_w - vos_ref)
    end
    let k = k + 1
  end
end
let held_drift_mv = 1e3 * drift
echo "held_drift_mv = $&held_drift_mv"
.endc
.end
