# Design-review findings and the runs that show them

Each finding of the plan's review (R1 to R9) and of its second reading (S1 to S3, see
`doc/design_review.rst`) is shown by a row of `signoff/ldo.toml`, a test or a planted fault. Figures are
from the schematic (no block is drawn yet), from the run named in the table.

| # | finding | shown by | what it showed |
|---|---|---|---|
| R1 | transfer-switch p-wells forward-biased with the well on VE or VG | pump bench (`pump_pwell_forward`, `pump_oxide`), VE swept 0.2 V to VIN − 0.1 V; accuracy at VIN 1.8 V | worst p-well forward bias 0.233 V (fast, 1.8 V; limit 0.35 V), worst oxide 1.707 V (slow, 1.8 V; limit 1.8 V), VG loaded by the pass device; accuracy 10.3 mV at VIN 1.8 V: met |
| R2 | Miller capacitor in no block | `pm_light`, `pm_heavy` (C_c inside `ota`, CC tied to VOUT in `ldo`) | 58.5° light and 84.8° heavy at the worst corner (sf_hot, 1.8 V): met |
| R3 | OTA gain into the pump's switched load | `ota_loaded_gain` (ota_gain bench, 330 kohm load); pump bench `gsc_us` | 46.1 dB at slow (budget 46 dB): met; g_sc 4.9 to 6.3 uS over the corners |
| R4 | phase margin at 0.5 mA with the second pole and refresh zero near crossover | `pm_light` at every corner and both VIN | 58.5° to 74.2°: met; crossover 1.06 to 2.29 MHz, above the plan's 1.5 MHz at VIN 1.8 V (the nulling resistor carries it); α 0.09 to 0.85, below the plan's 0.45 at fast and fs_cold (see below) |
| R5 | HOLD with all slices in transfer reads high | `pm_held_slices`; `phase_hold` | 4 slices in transfer while held (typical, 1.1 V): met; 0 phase edges under HOLD at every corner: met |
| R6 | overload pins VE at 0 V and Vsg passes 1.8 V | `gate_drive_limit` (15 mA pulse closes the regulation run); `short_gate_drive` (VOUT held near 0 V for 1.5 us, VIN 1.8 V) | 0.917 V with the pulse (slow, 1.1 V) and 1.639 V with VOUT shorted (slow, 1.8 V), limit 1.8 V: met |
| R7 | plain Johnson counter's illegal cycle | `phase_recovery` (phase_gen_illegal bench, counter started in an illegal state); planted fault `tests/faults/johnson_plain.patch` | back in the legal sequence after 5 clocks at every corner (limit 8): met; the plain counter fails the row, so the fault is caught |
| R8 | slow-ramp start-up timed from the ramp's start | `ota_startup`, `reference_startup` (worse of the enable edge and a 5 us ramp timed from VIN crossing 1.1 V); planted fault `tests/faults/ota_startup_open.patch` | OTA 0.32 us, reference 1.12 us at slow, 1.1 V (limit 2 us): met; the fault is caught |
| R9 | deck lengths and CI time without a count | deck lengths from their sequences (regulation 11.5 us, pm 13 us, steady 4.5 us); `docs/ci-time.md` | CPU time per simulated us was measured before the budget; the clean-clone CI took 32 to 37 min on 8 cores, over the 30 min aim (the table says why) |
| S1 | the 15 mA pulse never drives VE to its clamp | `short_gate_drive` at every corner, VIN 1.8 V | 1.582 to 1.639 V (limit 1.8 V): met |
| S2 | switched-load error at high VIN and light load | `accuracy` at VIN 1.8 V; `accuracy_mismatch_high_vin` (30 samples, fast, 70 C, 1.8 V, 0.5 mA); pump bench `vos_hi_v` | accuracy 10.3 mV and 13.6 mV in the worst mismatch sample (limit 24 mV): met; delivered V_OS at VE = VIN − 0.1 V within 5 mV of the law at every corner |
| S3 | VOUT overshoot at enable with VE resting low | `enable_overshoot` at every corner, VIN 1.8 V, 0.5 mA | 8.3 to 11.3 mV above 0.8 V (limit 24 mV): met |

All figures are from the whole `signoff run signoff/ldo.toml` of the clean-clone CI run on commit
47e83ad (schematic).

On commit 47e83ad the held pump's α, printed by the pm bench, was 0.80 to 0.85 at typical, slow
and sf_hot but 0.30 to 0.36 at fs_cold and 0.09 to 0.12 at fast. The held slices were losing their
offset: two lvt pfets at L 0.35 with Vgs 0, the bootstrap's top-switch hold-off device (35 nA a
switch at fast, 70 C, through the on bootstrap into B's top) and the disable pull-up on VG (72 nA),
charged VG, and the loop ramped VE down to make up for it (held-pump runs of the offset pump
alone at fast, VIN 1.8 V, schematic, device currents read from the run). VG − VE then drifted
by up to 261 mV over a held interval, and that ramp, not the divider, made the small α: taken
out by a straight-line fit, the same probe data at fast, 1.8 V give α = 0.81. Both devices are
now L 1. The pm bench prints the drift as `held_drift_mv`; `held_alpha` and `held_offset_drift`
hold α ≥ 0.45 and the drift ≤ 5 mV at every corner and both VIN: α 0.78 to 0.85, drift 0.40 to
1.89 mV, pm_light 58.5 to 74.2° (`signoff sim signoff/ldo.toml pm`, every corner, VIN 1.1 and
1.8 V, schematic, on commit 31ca01e). The running loop's margin with the
refresh lag still waits for the model (`signoff/pending`).
