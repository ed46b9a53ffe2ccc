# Pass-device width and A

The pass device's width and the offset slope A were set one after the other: W = 1040 um for
start-up and heavy-load headroom, then A = 0.075 from the window at that width. This note sizes
them together by comparing today's point with a smaller device that needs the offset, and keeps
the point whose smallest margin on the rows is larger. Both points use today's offset pump
(commit 47e83ad's circuit). The pump is being reworked separately, and the comparison does not
include that work.

## The two points

| point | pass device | A | VR | VAIN divider ratio | source |
|---|---|---|---|---|---|
| today | 1040 um (52 fingers of 20 um; 208 of 5 um when this note was written) | 0.075 | 0.135 V | 0.106 | doc/design.md |
| small | 320 um, 64 fingers | 0.230 | 0.41 V (0.374 to 0.441 over corners) | 0.261 | this note |

The small device was picked with the baseline bench (`benches/baseline.sp`: the same harness,
OTA and pass device, VE wired to the pass gate, no pump). At slow, 0 C, VIN 1.1 V and 5 mA it
must no longer hold the 24 mV accuracy row without the pump. We ran
`signoff sim benches/baseline.toml baseline --corner slow --samples 0 --at vdd=1.1 --at iload=5m`
on working copies of commit 7b99c84 with only the pass device changed (schematic):

| pass device | VOUT error, no pump | VE |
|---|---|---|
| 350 um | 15.4 mV (holds) | 0.172 V |
| 325 um | 26.5 mV | 0.158 V |
| 320 um | 29.3 mV | 0.155 V |
| 300 um | 43.5 mV | 0.144 V |

We took 320 um, the largest even finger count that fails. `make window` on that device
(working copy, schematic) gave A = 0.230, with its smallest margins 27 mV (fast, 1.1 V, light
load) and 65 mV (slow, 1.1 V, heavy load). A was realised in `ip/offset_ref.spice` by moving the
VR string's tap (RA 121.2 um, RB 178.8 um) and the VAIN divider (RTOP 335.9 um, RBOT 121.8 um).
The window bench then read VR 0.409 V and VAIN 0.285 V at typical, 1.1 V. The pump bench's VR
and VAIN sources were set to the same point (0.414 V, 0.261·VIN). This is commit 58aa43f.

## Runs of the small point

Every figure of the small point is from the schematic on commit 58aa43f, one `signoff sim
signoff/ldo.toml BENCH --corner CORNER --at vdd=VIN [--at temp=T --at iload=I]` per bench,
corner and VIN, no mismatch unless stated. The figures of today's point are the worst over the
five corners from the clean-clone `signoff run` on commit 47e83ad (README.md, schematic).

Not every row was run for the small point. The regulation bench (6 to 8 minutes a run) ran at
typical (1.1 and 1.8 V), slow, fast and fs_cold at 1.1 V, and fs_cold at 1.8 V. The pm bench
ran at typical (1.1, 1.8 V), slow 1.1 V, sf_hot 1.8 V and fast 1.8 V. The pump and
ref_startup benches ran at all five corners and both VIN. The startup, iq, overload and
accuracy_mismatch_high_vin runs and the stretch row at 1.0 V were not made, because the small
point had already missed three locked rows. accuracy_mismatch was run on 3 samples, not 30.
The benches of ota_loaded_gain, ota_startup, phase_gap, phase_hold and phase_recovery contain
neither the pass device nor the reference, so their figures are the same at both points and
were not rerun.

## Figures

Margin is the distance to the limit relative to the limit (negative: missed).

| row | limit | today: figure | where | margin | small: figure | where | margin |
|---|---|---|---|---|---|---|---|
| function_typical | ≤ 24 mV | 4.97 | typical, 1.2 V | 79.3% | 6.53 | typical, 1.1 V (the row's 1.2 V not run) | 72.8% |
| accuracy | ≤ 24 mV | 10.3 | fs_cold, 1.8 V | 57.1% | 246.2 | fs_cold, 1.1 V | -925.8% |
| accuracy_mismatch | ≤ 24 mV | 6.04 | slow, 1.1 V, 5 mA, 30 samples | 74.8% | 2.153 | slow, 1.1 V, 5 mA, 3 samples | 91.0% |
| load_regulation | ≤ 2 mV/mA | 0.75 | fast, 1.8 V | 62.5% | 4.83 | fs_cold, 1.1 V | -141.5% |
| load_step_settling | ≤ 2 us | 1.05 | fs_cold, 1.1 V | 47.5% | 2.199 | fs_cold, 1.1 V | -9.9% |
| ripple | ≤ 5 mV | 4.67 | fs_cold, 1.1 V | 6.6% | 1.907 | fs_cold, 1.1 V | 61.9% |
| pm_light | ≥ 45° | 58.5 | sf_hot, 1.8 V | 30.0% | 53.73 | sf_hot, 1.8 V | 19.4% |
| pm_heavy | ≥ 45° | 84.8 | sf_hot, 1.8 V | 88.4% | 81.21 | sf_hot, 1.8 V | 80.5% |
| startup | ≤ 5 us | 3.48 | slow, 1.1 V, 5 mA | 30.4% | not run |  |  |
| quiescent_current | ≤ 300 uA | 100 | typical, 1.2 V | 66.7% | not run |  |  |
| gate_drive_limit | ≤ 1.8 V | 0.917 | slow, 1.1 V | 49.1% | 1.182 | slow, 1.1 V | 34.3% |
| ota_startup | ≤ 2 us | 0.32 | slow, 1.1 V | 84.0% | 0.32 | bench unchanged, not rerun | 84.0% |
| reference_startup | ≤ 2 us | 1.12 | slow, 1.1 V | 44.0% | 1.189 | slow, 1.1 V | 40.5% |
| low_vin_stretch (stretch) | ≤ 24 mV | 2.71 | slow, 1.0 V, 2 mA | 88.7% | not run |  |  |
| ripple_stretch (stretch) | ≤ 2 mV | 4.67 | fs_cold, 1.1 V | -133.5% | 1.907 | fs_cold, 1.1 V | 4.6% |
| pump_pwell_forward | ≤ 0.35 V | 0.233 | fast, 1.8 V | 33.4% | 0.2317 | slow, 1.8 V | 33.8% |
| pump_oxide | ≤ 1.8 V | 1.707 | slow, 1.8 V | 5.2% | 1.682 | fs_cold, 1.8 V | 6.6% |
| phase_recovery | ≤ 8 clocks | 5 | all | 37.5% | 5 | bench unchanged, not rerun | 37.5% |
| phase_gap | ≥ 2 ns | 2.36 | fast, 1.1 V | 18.0% | 2.36 | bench unchanged, not rerun | 18.0% |
| phase_hold | 0 edges | 0 | all | exact | 0 | bench unchanged, not rerun | exact |
| pm_held_slices | = 4 | 4 | typical, 1.1 V | exact | 4 | fast, 1.8 V | exact |
| ota_loaded_gain | ≥ 46 dB | 46.1 | slow | 0.2% | 46.1 | bench unchanged, not rerun | 0.2% |
| accuracy_mismatch_high_vin | ≤ 24 mV | 13.6 | fast, 1.8 V, 0.5 mA, 30 samples | 43.3% | not run |  |  |
| short_gate_drive | ≤ 1.8 V | 1.639 | slow, 1.8 V | 8.9% | not run |  |  |
| enable_overshoot | ≤ 24 mV | 11.3 | fast, 1.8 V | 52.9% | 8.915 | fs_cold, 1.8 V | 62.9% |
| model_load_regulation | ≤ 25 % | open: the model is not built | | | open | | |

The small point's figures are the worst over the runs listed above, so a corner not run can
hide a worse value. Its load regulation at slow, 1.1 V is 2.09 mV/mA, also missed.

## Choice

We keep today's point (1040 um, A = 0.075). The small point misses three locked rows at
fs_cold, VIN 1.1 V: after the load steps back to 0.5 mA, VOUT rises to 1.04 V (accuracy 246 mV,
load regulation 4.8 mV/mA, settling 2.2 us; the enable overshoot there is 31.6 mV, at a VIN that
its row does not name). It also misses load regulation at slow, 1.1 V (2.09 mV/mA). Its smallest
margin is −926% (accuracy). Today's point meets every gating row. Its smallest margin among the
rows that the two points change is pump_oxide's 5.2% (1.707 V at slow, 1.8 V), then ripple's 6.6%
(4.67 mV at fs_cold, 1.1 V). The smallest margin of all, ota_loaded_gain's 0.2% (46.1 dB), is the
same at both points.

The cause is the pump, not the window. At VR 0.41 V the pump's loss is no longer the 0.031·VIN
that the window rule assumes. On the pump bench at fs_cold, 1.1 V, the delivered offset with VE
at 1.0 V is −0.27 V, not the −0.16 V of the law, so at light load VE would have to rise to about
1.02 V, above the OTA's linear top at VIN − 0.1 V. Elsewhere the small device
helped ripple (1.9 mV worst, at fs_cold, 1.1 V, against 4.67 mV) and α (0.90 to 0.92 on the pm
runs), and cost phase margin (53.7° at sf_hot, 1.8 V, against 58.5°). We did not separate the
causes of the ripple change.
A smaller device needs a pump whose delivered offset is known at that VR, and a new A from that,
before it can be compared fairly.

`ip/pass_pfet.spice`, `ip/offset_ref.spice` and `benches/pump.sp` are back at today's values
(commit 88ce612). `benches/baseline.sp` stays, for the baseline make target.
