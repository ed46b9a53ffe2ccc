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
