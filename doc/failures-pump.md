# Offset pump: failures

- Symptom: with the pump held (pm bench), α was 0.09 to 0.12 at fast and 0.30 to 0.36 at
  fs_cold, against 0.80 to 0.85 elsewhere, and VE ramped down by hundreds of mV while VG stayed
  where the load needed it.
  Cause: lvt pfets at L 0.35 with Vgs = 0 leak tens of nA even at 0 C in the fs corner. The
  bootstrap's hold-off device XMPY (0.55/0.35) fed 35 nA a switch at fast, 70 C, through XMY and
  XMBS into B's top, and the disable pull-up XMOFF (2/0.35) 72 nA into VG (held pump alone,
  fast, VIN 1.8 V, device currents). The running pump hides it by refreshing each slice every
  200 ns; the sample switches' leakage on M, CT and BT was below 0.5 nA.
  Fix: both at L 1 (below 1 nA and 1.6 nA). VG − VE now drifts at most 1.9 mV over a held
  interval, against 48 to 261 mV at fast and fs_cold before.
- Symptom: α from the pm bench was low where the held offset drifted, although the divider was
  intact.
  Cause: the tone phasors remove the mean of a window but not a ramp; a 40 to 75 mV/us ramp in
  VE puts tens of mV into the low tones of VE, against a tone of under 1 mV. VOUT's smaller ramp
  also cost the light-load margin about 2 deg at fast, VIN 1.8 V.
  Fix: the circuit, not the analysis: the drift row (held_offset_drift, 5 mV) now guards the
  held state, and α and the margin read true once it is met.
- Symptom: ripple 4.63 mV at fs_cold, VIN 1.1 V, 5 mA (5 mV row), a 40 MHz tone from an 8 mV
  dip of VG at every slice entry.
  Cause: an entering slice's two transfer switches closed together (VG's 0.3 ns first), and the
  slice's 1.5 pF chain tied both ends, so VG lent about half of the 75 fC that lifts the chain's
  parasitics (C's plate and B's shield on CT, M, BT, junctions) from the sample levels by
  VE − VR: 36 fC in the first 10 ns, repaid from VE over the next 15 ns (pump alone at fs_cold,
  VIN 1.1 V, VE held by 23 pF, 0 V probes in series with one slice's switches). With ideal gate
  drives the dip was the same, so the bootstrap's own charge is not the cause.
  Fix: the VG-side switch's XMTG at L 0.5 (was 0.35), so VG's switch closes about 0.3 ns after
  VE's and VE lifts more of the chain: ripple 3.30 mV there, 2.71 mV at fs_cold, 1.8 V and
  2.50 mV at fast, 1.8 V (regulation bench, schematic).
- Symptom: with that XMTG at L 2 (ripple 0.28 mV at fs_cold, VIN 1.1 V), the pump bench's p-well
  forward bias reached 0.48 V at fast, VIN 1.8 V (row 0.35 V); 0.41 V at L 1.
  Cause: while VG's switch is open, B's top floats with the chain; right after the bench's
  1.5 V VE step in 10 ns VG lags VE by about (1 − α)·ΔVE, and B's top rises above VG, which
  forward-biases the switch's p-well (tied to B's top) to its drain on VG.
  Fix: L 0.5 (0.218 V at fast, 1.8 V). L 0.7 met the row (0.283 V) and gave 1.77 mV at
  fs_cold, 1.1 V, but 4.28 mV at fs_cold, 1.8 V, where the kick then changed from slice to
  slice: a gate delay close to the chain's lift time is not robust. A longer delay needs a
  clamp on B's top first.
- Symptom: device currents read with @m[id] showed VE's and VG's switches both feeding an
  entering slice with 107 fC over a transfer.
  Cause: not settled; the VG-side switch runs with drain and source swapped, and [id] then
  seems not to be the drain terminal's current.
  Fix: 0 V sources in series with the switches in the diagnostic deck: VG lends 36 fC and takes
  it back.
