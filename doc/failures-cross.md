# Failures: crossings and window sizing

- **OTA gain below budget when fast and hot at low VIN.** Symptom: ota_gain prints a loaded gain
  of 45.3 dB at ff_hot, 44.4 dB at ff_rc_high and 43.8 dB at fs_hot (VIN 1.1 V, 70 C), against
  the 46 dB budget (`make -j3 crossings`, commit 7b99c84, schematic). Cause: the locked fast
  corner runs at VIN 1.8 V, so the low-VIN, hot case of fast transistors was never simulated.
  Fix: none yet. The steady bench still regulates within 9.5 mV at these crossings; the OTA
  needs more gain at VIN 1.1 V and 70 C, or the budget row needs a corner there once it does.
- **Window rule missed at fs, 70 C.** Symptom: at fs_hot the pass device carries 0.5 mA at Vsg
  0.129 V, so the light-load margin at A = 0.075 is −24 mV (window bench, same run). Cause: A was
  chosen from the five locked corners, and fs is locked only cold. Fix: none in the circuit.
  The regulator holds 9.5 mV at fs_hot, 0.5 mA, because the OTA output reaches 1.08 V with lower
  gain. Any future choice of A must take fs_hot into the window.
- **Runs of one bench share a folder.** Symptom: none seen, avoided. Cause: `signoff sim` writes
  every run of a bench to build/signoff/CONFIG.sim.BENCH and empties it first, so two runs of the
  same bench at once would overwrite each other's deck and log. Fix: the crossings target runs
  the corners of one bench in turn and only different benches in parallel.
- **A sweep in one `signoff sim` runs in parallel.** Symptom: `--at vdd=1.1,1.8` on two benches
  at once put five ngspice runs on the machine, over the budget of three. Cause: `signoff sim`
  runs every corner, VIN and sample of one call at once unless told otherwise. Fix: give each
  call `-j 1`, or one value a call, and count the values when planning parallel runs.
- **Smaller pass device loses turn-down at fs_cold.** Symptom: with a 320 um pass device and
  A = 0.23 (VR 0.41 V), the regulation bench at fs_cold, VIN 1.1 V ends at 1.04 V after the load
  steps back to 0.5 mA (accuracy 246 mV, load regulation 4.8 mV/mA; commit 58aa43f, schematic).
  Cause: the window rule takes the pump's loss as 0.031·VIN, measured at VR 0.135 V. At VR 0.41 V
  the pump bench delivers −0.27 V at VE 1.0 V, not −0.16 V, so light load needs VE above the
  OTA's linear top. Fix: today's point kept (doc/window-sizing.md). A new A must come from the
  pump's delivered offset at that VR, not from the loss fitted at another.
