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
