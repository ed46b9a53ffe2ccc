# cueshift-ldo

cueshift-ldo is an analog LDO hard macro for the digital core rails of a SKY130 chip. It holds
0.8 V at 0.5 to 5 mA from VIN 1.1 to 1.8 V, 0 to 70 C. A switched-capacitor offset pump sits
between the error amplifier (output VE) and the pfet_01v8_lvt pass gate. It delivers
V_OS ≈ A·(VIN − 1.8 V) + k·VIN − 0.035·(VE − VR) (A = 0.075, k = 0.054, VR = 1.8·A), not the
specification's A·(VIN − 1.8 V): +35 to +48 mV at VIN 1.8 V with VE at 1.7 V (every corner) and
−0.2 mV at VIN 1.1 V with VE at its 0.2 V floor (slow), so it restores no gate drive at the low
end (pump bench, extracted core, commit 56f64dd; doc/design.md). Every block is hand-written
SPICE on sky130A transistors.

```
 VREF 0.8 V ─►(−)┐              VR = 1.8·A         VAIN = (A + k)·VIN
 VFB ◄─ VOUT ─►(+)┤ ota ── VE ──► offset pump (8 slices) ── VG ──► pass pfet ──► VOUT
                  │ C_c (OUT to CC = VOUT)      ▲      ▲                          │ 200 pF
 CLK 40 MHz ─► phase_gen ─► PH1_0..7, PH2_0..7 ─┘      │                          │ + load
 EN, HOLD ───┘               offset_ref ─► VR, VAIN ───┘
```

| block | what it is |
|---|---|
| ota | self-biased recycling current-mirror OTA (the specification names a folded cascode; doc/design.md says why it was left): NMOS pair split 3:1, PMOS diodes at the folding nodes, one PMOS pull-up with a mirrored NMOS pull-down, low output clamp, Miller capacitor to VOUT with a bypassed nulling resistor |
| offset_ref | VR from an nfet_01v8 threshold, VAIN from a res_high_po divider, start-up, and RDY, which releases the OTA's output and the pass gate once the reference runs; A = 0.075, and the divider adds k = 0.054 for the drawn pump's loss at the top of VE (doc/design.md) |
| ldo_core | the drawn core: the offset pump (eight interleaved slices of two 3 pF cap_mim_m3_1 buckets, each slice's four units in one column of a common-centroid array with dummies, bootstrapped deep n-well switches), the pass device (pfet_01v8_lvt, L 0.35 um, W 1040 um in 52 fingers of 20 um) and 11.8 pF from VE to VOUT; layout/ldo_core.tcl |
| phase_gen | self-correcting Johnson counter, per-slice non-overlap, HOLD clock gate |

## Results

Every figure below is from the extracted core (ldo_core drawn by layout/ldo_core.tcl, extracted
by Magic with capacitance only; the OTA, the reference and the phase generator are schematics):
the worst value over the locked corners and the VIN values each row names. The figures are from
the clean-clone `.ci/run` on commit 3b49964 (empty HOME, 8 cores, no other simulation on the
machine: 92.3 minutes of wall time and 683 CPU-minutes). It ended SIGNOFF PASS on
signoff/ldo.toml and SIGNOFF PASS on signoff/ldo_core.toml. The run on commit 89e2791, which
changed only the order of the runs, gave every figure equal in 78.5 minutes and 593
CPU-minutes; doc/ci-time.md gives both runs' time and why it is still over what a 2-core
machine allows. signoff/pending on both commits listed only the extraction's missing well
diodes, a 'tool:' row. In both runs the drawn core is clean in DRC (the kit's KLayout deck and
Magic's rules) and matches its schematic in LVS, and the four planted faults are caught. signoff's table marks the
rows of ldo.toml 'met on the schematic', its words for a configuration of kind models; their
decks simulate the extracted core, and the model rows are the model's.

| row | worst figure | where | limit | status |
|---|---|---|---|---|
| function_typical | 5.1 mV | typical, 1.2 V | ≤ 24 mV | met |
| accuracy | 12.0 mV | fs_cold, 1.8 V | ≤ 24 mV | met; 3.7 mV at best |
| accuracy_mismatch (30 samples) | 6.47 mV | slow, 0 C, 1.1 V, 5 mA, sample 19 | ≤ 24 mV | met |
| load_regulation | 0.71 mV/mA | fs_cold, 1.8 V | ≤ 2 mV/mA | met; 0.33 mV/mA at best |
| load_step_settling (to 5 mV) | 0.74 us | fs_cold, 1.1 V | ≤ 2 us | met |
| ripple at 5 mA | 3.93 mV | sf_hot, 1.8 V | ≤ 5 mV | met; 0.76 mV at best |
| pm_light (held pump) | 50.4° | sf_hot, 1.8 V | ≥ 45° | met |
| pm_heavy (held pump) | 83.9° | sf_hot, 1.8 V | ≥ 45° | met |
| startup | 3.26 us | slow, 0 C, 1.1 V, 5 mA | ≤ 5 us | met |
| quiescent_current | 143.5 uA | typical, 1.2 V | ≤ 300 uA | met |
| gate_drive_limit (with the 15 mA pulse) | 0.918 V | slow, 1.1 V | ≤ 1.8 V | met |
| ota_startup | 0.29 us | slow, 1.1 V | ≤ 2 us | met |
| reference_startup | 1.11 us | slow, 1.1 V | ≤ 2 us | met |
| reference_stability (three loops, Tian's injection) | 53.9° | VR follower, sf_hot, 1.8 V, held pump | ≥ 45° | met; 66.2° at best |
| core_accuracy (ldo_core.toml, extracted item) | 11.4 mV | fast, 1.8 V, 0.5 mA | ≤ 24 mV | met |
| low_vin_stretch (VIN 1.0 V, 2 mA) | 1.93 mV | slow, 0 C | ≤ 24 mV | met (stretch) |
| ripple_stretch | 3.93 mV | sf_hot, 1.8 V | ≤ 2 mV | missed at 5 of 10 points (stretch, gates nothing) |
| model_load_regulation (model against transistors) | 2.35 % | fast, 1.8 V | ≤ 25 % | met; 0.08 % at best |

Rows of the project's own configuration, on the same run:

| row | worst figure | where | limit | status |
|---|---|---|---|---|
| short_gate_drive (VOUT held near 0 V) | 1.578 V | slow, 1.8 V | ≤ 1.8 V | met |
| reenable_overshoot (50 ns off at 0.5 mA) | 12.1 mV | fs_cold, 1.8 V | ≤ 24 mV | met; 3.7 mV at best |
| enable_overshoot | 12.1 mV | fast, 1.8 V | ≤ 24 mV | met; 9.1 mV at best |
| model_accuracy (the model's VOUT error) | 10.6 mV | fast, 1.8 V | ≤ 24 mV | met; 3.4 mV at best; transistors 10.7 mV there |
| pump_pwell_forward | 0.223 V | sf_hot, 1.8 V | ≤ 0.35 V | met |
| pump_oxide | 1.711 V | fs_cold, 1.8 V | ≤ 1.8 V | met |
| phase_recovery (from an illegal state) | 5 clocks | typical | ≤ 8 | met |
| phase_gap | 2.36 ns | fast, 1.1 V | ≥ 2 ns | met |
| phase_hold | 0 edges | all | 0 | met |
| pm_held_slices | 4 | all | 4 | met |
| held_alpha | 0.800 | fast, 1.1 V | ≥ 0.45 | met |
| held_offset_drift | 1.30 mV | fast, 1.1 V | ≤ 5 mV | met |
| ota_loaded_gain | 48.4 dB | slow | ≥ 46 dB | met |
| ota_loaded_gain_hot_low_vin | 47.5 dB | fs, 70 C, res and cap high, 1.1 V | ≥ 46 dB | met; 49.3 dB at ff, 70 C, 1.1 V |
| accuracy_hot_low_vin | 9.4 mV | fs, 70 C, res and cap high, 1.1 V, 0.5 mA | ≤ 24 mV | met |
| accuracy_mismatch_high_vin (30 samples) | 13.8 mV | fast, 70 C, 1.8 V, 0.5 mA, sample 9 | ≤ 24 mV | met; 9.4 to 13.8 mV over the samples |

The schematic met every gating row before the core was drawn (clean-clone CI run on commit
47e83ad), and the drawn core met them after the changes listed in doc/failures.md. The latest
are every bucket and bypass unit in cap_mim_m3_1, side by side with each slice's four units in
one column, B's bottom plate over a shield tied to CT, the VG switch bootstrapped from CT, and
the reference's divider at the smaller loss (ratio 0.129). Against the stacked core before them
(clean-clone CI run on commit 727cbe5), the worst ripple fell from 4.39 to 3.88 mV and the
enable overshoot from 19.5 to 16.7 mV, and the worst accuracy rose from 10.8 to 12.1 mV. The
offset at the bottom of VE is 28 mV lower, but at A = 0.075 it still does not reach the law at
heavy load; doc/design.md records that conflict and what the pump buys at the low end. The
re-enable mend that followed (the OTA biased from EN and its output held at VIN until the
reference is ready, MP1's filter capacitor emptied while disabled; doc/failures.md) took the
worst re-enable overshoot from 70.4 to 12.2 mV and the enable overshoot from 16.7 to 12.1 mV.

## Sign-off

The project needs `signoff`, the sign-off command installed on the build machine. `signoff run
signoff/ldo.toml` runs every bench at the five locked corners and holds each figure to the
specification, with the drawn core extracted. `signoff run signoff/ldo_core.toml` checks the
drawn core (DRC in the kit's KLayout deck and Magic's rules, LVS, capacitance extraction) and
holds the whole regulator, with that core extracted, to the row core_accuracy. The last line
of each run is the verdict, and only SIGNOFF PASS is signed off. Rows not met yet are listed in
`signoff/pending`, with their best figure and reason. CI also needs Magic, which draws the core.

## Use

The regulation bench at typical, with its figures printed:

    make sim

The tests as CI runs them (tools, own tests, then `signoff run` on every configuration; the
configurations run side by side, and the drawn core's log is printed when it ends):

    .ci/run

The own tests alone are `make test`. `make window` prints the pass-device window at the five
corners and the chosen A. `make layout` draws the core into build/layout/ldo_core.gds with Magic
and the kit's generators, and `make layout-png` redraws doc/ldo_core.png from it.
`make -j3 crossings` runs the block benches at the crossings outside the locked corners
(benches/crossings.toml, doc/crossings.md).

Records, too long for CI, each writing a CSV and a summary under doc/records/ (failures
included) and its plots under doc/img/: `make sweep` (every corner × VIN 1.1, 1.2, 1.45 and
1.8 V × 0 and 70 C × 0.5, 2 and 5 mA), `make baseline` (the lowest VIN with and without the
pump), `make mc` (200 fixed-seed mismatch samples at slow, 0 C, 1.1 V, 5 mA and at fast, 70 C,
1.8 V, 0.5 mA) and `make curves` (line and supply rejection, the datasheet's waveforms).
doc/datasheet.md collects their figures with those of the last clean-clone CI run.

## Layout of the repository

| path | content |
|---|---|
| ip/ | one block a file, and the top `ldo` |
| layout/ | the drawn core's Magic script and its picture script |
| benches/ | ngspice decks, one a bench |
| model/ | the Python model of the regulator (ldo_model.py) |
| scripts/ | the model bench, the loop-gain Fourier step, the reference's loop margins (Tian's injection), the window table, the records, the curves and the datasheet's table |
| signoff/ | the sign-off configurations (ldo: every row; ldo_core: the drawn core), the locked limits and the pending list |
| tests/ | own tests, planted faults |
| doc/ | datasheet, design notes, design review, failures, crossings, window sizing, CI time, the core's picture; records/ (make targets' results), img/ (the datasheet's curves) |
