# CI time

We measured the regulator's cost before budgeting the sign-off run. The steady bench at the slow
corner (VIN 1.1 V, 0 C, 5 mA, 4.5 us simulated) took 90 CPU-s on commit 39e8bf0, about 20 CPU-s
per simulated us, with one ngspice thread. The regulation bench took 298 CPU-s for 10.5 us at
typical and 253 CPU-s at fast, VIN 1.8 V (24 to 28 CPU-s/us). The pm bench costs less per us
(199 CPU-s for 12 us) because the clock is gated while the pump is held.

Two changes made this possible. The kit's deep n-well diode models stalled the solver once a
p-well came within 0.1 V of VIN (a pump run at VIN 1.8 V did not finish in ten minutes, and the
regulation bench at typical passed signoff's 30-minute limit); the well junctions are now their
capacitance. The phase generator went from 586 to 300 transistors.

## Budget

Each row of the locked limits and of the project's configuration runs at every corner it names;
rows that share a bench, corner and parameters share the run.

Measured on the whole `signoff run signoff/ldo.toml` on commit bbd7ac7: 8 runs at a time on 8
cores, one ngspice thread a run. A run's seconds are from its run folder's command file to its
last log line, so they are wall seconds of a single-threaded run on a loaded machine; the
regulation runs took 34 s per simulated us, 20 to 40% above the unloaded figures above.

| bench | rows | runs | simulated us a run | run minutes, sum |
|---|---|---|---|---|
| regulation | function_typical, accuracy, load_regulation, load_step_settling, ripple, gate_drive_limit, enable_overshoot, ripple_stretch | 11 | 11.5 | 71.5 |
| steady | accuracy_mismatch (30 samples), accuracy_mismatch_high_vin (30 samples), low_vin_stretch | 61 | 4.5 | 145.2 |
| pm | pm_light, pm_heavy, pm_held_slices | 10 | 13 | 40.8 |
| startup | startup | 2 | 6.6 | 5.1 |
| iq | quiescent_current | 1 | 5.6 | 2.6 |
| overload | short_gate_drive | 5 | 4 | 11.2 |
| ota_gain | ota_loaded_gain | 5 | DC sweeps | 8.8 |
| ota_startup | ota_startup | 10 | 12 (OTA alone) | 0.2 |
| ref_startup | reference_startup | 10 | 12 (reference alone) | 0.2 |
| pump | pump_pwell_forward, pump_oxide | 10 | 4 (pump alone) | 3.1 |
| phase_gen | phase_gap, phase_hold | 10 | 1.1 (phase generator alone) | 8.2 |
| phase_gen_illegal | phase_recovery | 5 | 0.42 | 1.6 |
| fault johnson_plain | phase_recovery | 5 | 0.42 | 0.6 wall |
| fault ota_startup_open | ota_startup | 10 | 12 | 0.1 wall |
| all | | 155 | | 298.5, 38.3 min wall |

The clean-clone `.ci/run` on commit f09df00 (empty HOME) took about 32 minutes on an otherwise idle
machine: signoff's spec check 1858 s, the faults 33 s, the own tests 2 s; its figures equal the
bbd7ac7 run's to the last digit (fixed seeds). The bbd7ac7 run, from which the table is taken,
took 38 minutes; the difference was not looked into. The clean-clone run on commit 47e83ad (the Miller capacitor as one array instance, the pump
bench loaded by the pass device) took 2173 s in signoff's spec check and 38 s in the faults,
about 37 minutes in all. CI is thus 2 to 7 minutes over the 30-minute aim and well inside the
120-minute limit. The excess is the mismatch populations: the 60
steady runs are half of the CPU time. The locked accuracy_mismatch row asks for 30 samples, and
the project's own accuracy_mismatch_high_vin row takes 30 more at fast, VIN 1.8 V, 0.5 mA, where
the pump's switched load asks most of the OTA. A shorter steady deck would cut it: the final-value
window starts at 3.7 us because start-up at slow and 5 mA takes 3.5 us.

## With the core extracted

From commit b029618 every bench of signoff/ldo.toml simulates the extracted core (about 1,500
parasitic capacitors), and CI also draws the core and runs signoff/ldo_core.toml. The
clean-clone `.ci/run` on that commit (empty HOME, 8 cores) took 68 minutes: make test and make
layout a few seconds, the spec check of ldo.toml 3718 s and its faults 32 s, then ldo_core.toml
with DRC 30 s, LVS and extraction 14 s, the 12 steady runs of core_accuracy 326 s and the
layout fault 6 s. The run minutes of ldo.toml's benches, measured as above:

| bench | runs | run minutes, sum | on commit bbd7ac7 (schematic) |
|---|---|---|---|
| regulation | 11 | 127.5 | 71.5 |
| steady | 61 | 225.1 | 145.2 |
| pm | 10 | 81.0 | 40.8 |
| startup | 2 | 9.3 | 5.1 |
| iq | 1 | 4.1 | 2.6 |
| overload | 5 | 13.1 | 11.2 |
| ota_gain | 5 | 6.4 | 8.8 |
| pump | 10 | 7.4 | 3.1 |
| phase_gen | 10 | 6.7 | 8.2 |
| phase_gen_illegal, ota_startup, ref_startup | 25 | 1.7 | 2.0 |
| all | 140 | 482.3 | 298.5 |

The extracted core makes the regulator's runs 1.6 to 2 times slower. CI is now 38 minutes over
the 30-minute aim and 52 minutes inside the 120-minute limit. The steady bench is still half
of the cost: its 4.5 us deck waits 3.7 us for start-up at slow and 5 mA before its final-value
window, and that wait is the first place to cut.


The clean-clone `.ci/run` on commit ab5fa25 (empty HOME, 8 cores; the OTA at 1.5 times its
bias, the 128 fF bootstrap, and the new row ota_loaded_gain_hot_low_vin) took 60 minutes: the
spec check of ldo.toml 3202 s and its faults 32 s, then ldo_core.toml with DRC 30 s, LVS and
extraction 11 s, core_accuracy 339 s and the layout fault 6 s. Its figures equal those of the
whole `signoff run` on commit f0108d0 in a working tree, which took 4190 s for ldo.toml's spec
check while other runs shared the machine. The run minutes by bench were not measured for this
run. CI is 30 minutes over the aim and 60 minutes inside the limit.

The clean-clone `.ci/run` on commit 727cbe5 (empty HOME, 8 cores; each slice's buckets in one
column with B stacked over C, the 11.8 pF bypass, the reference's ready signal, the row
accuracy_hot_low_vin) took 55 minutes (3273 s): make test 2 s, the spec check of ldo.toml
2881 s and its faults 33 s, then ldo_core.toml with DRC 8 s, LVS and extraction 8 s,
core_accuracy 348 s and the layout fault 5 s. The stacked array has fewer shapes than the
side-by-side one, and DRC of the core fell from 30 to 8 s. The run minutes by bench were not
measured for this run. CI is 25 minutes over the aim and 65 minutes inside the limit.

The clean-clone `.ci/run` on commit 50f0c6f (empty HOME, 8 cores, every bucket in cap_mim_m3_1
side by side, after `make sim` on the same clone, which took 7.7 minutes) took 70 minutes of
wall time and 517 CPU-minutes (user and system time of the whole run): the spec check of
ldo.toml 3627 s and its faults 41 s, then ldo_core.toml with DRC 43 s, LVS and extraction 19 s,
core_accuracy 494 s and the layout fault 7 s. Its figures equal those of the whole `signoff run`
of both configurations on commit 56f64dd in a working tree, to the last digit. This is over the
240 CPU-minutes that a 2-core build machine allows within CI's 120 minutes, so such a machine
would not finish the run; the steady bench's mismatch populations, regulation and pm are where
the time goes (the table above), and cutting them without dropping a row, corner or sample is
not done yet.

The ref_stability bench (commit dba4704) adds ten runs of AC analysis on the reference alone:
2.3 CPU-s of ngspice each, and 39 CPU-s (17 s of wall time at -j 3) for `signoff sim
signoff/ldo.toml ref_stability` at every corner and both VIN ends, signoff's own work included.

## The cost cut (review finding E8)

Three changes to the decks, each kept only where the figures stayed equal:

- **KLU.** Every transient deck of the regulator, the pump and the phase generator sets
  `.options klu`, ngspice's sparse solver (not for .noise, which it breaks; no deck runs
  .noise). The steady deck at slow, 0 C, VIN 1.1 V, 5 mA took 141 CPU-s with the default solver
  and 93 CPU-s with KLU, both 4.5 us, with the same figure to the last digit (1.9519 mV; copies
  of the run deck on commit b0572a8, run alone beside two other runs). The regulation bench at
  typical gave the same figures at 1.1, 1.2 and 1.8 V but for load_regulation at 1.8 V,
  0.450164 against 0.450187 mV/mA; the pump bench the same p-well and oxide figures within
  1 mV (`signoff sim` in a working tree of b0572a8).
- **Starting near the operating point.** No row of the steady, iq and pm benches times the
  start (startup and enable_overshoot do, from the enable edge, on their own benches), so these
  decks now start from a DC solution with EN high: the reference, the ready timer and the
  amplifier solve to their running state, and only VOUT (0.8 V) and VE and VG, which the pump's
  capacitors leave floating, are set, at a gate drive below what the pass device needs at
  every locked corner, so that VOUT dips first and never overshoots at light load. The steady
  deck is 2.5 us with its four-cycle window from 1.7 us (4.5 us and 3.7 us before), iq 3.7 us
  with its ten cycles from 1.7 us (5.6 us), pm 11.5 us with the pump held at 2 us (13 us, held
  at 3.5 us). In 3 us copies of the steady deck VOUT stayed within 0.3 mV of its final band
  from 0.5 to 1.5 us on, at the 12 points of core_accuracy and at VIN 1.0 V, 2 mA.
- **Only what a bench reads is saved.** The pump bench saved every node; it now saves the
  32 bucket and gate nodes and the five it measures. The regulation bench no longer saves
  the supply current, which it does not read.

The figures, against the whole run of the same circuit (clean clone of 50f0c6f): pm_light,
pm_heavy and held_alpha equal to the last digit at typical and sf_hot, both VIN, and
held_offset_drift within 0.003 mV; iq 143.496 against 143.491 uA. The steady bench at all 62 of
its runs (`signoff sim signoff/ldo.toml steady`, working tree of ad61d0a): accuracy_mismatch
5.7757 against 5.7777 mV at worst (sample 19 both times; each sample within -0.32 to +0.04 mV),
accuracy_mismatch_high_vin 13.999 against 14.053 mV (sample 9 both times; each sample within
-0.67 to +0.15 mV), accuracy_hot_low_vin 9.825 against 9.696 mV, low_vin_stretch 1.941 against
1.957 mV. The larger differences at VIN 1.8 V are not the start: 8 us runs from the enable edge
and from the DC start (slow and fast, 1.8 V, 0.5 and 5 mA) both show the same burst of up to
0.9 mV in VOUT's peaks and 0.5 mV in VR from 3.9 to 6.4 us of simulated time, whatever the
start, and agree within 0.01 mV outside it. It is numerical, tied to the simulated time, and
the old window from 3.7 to 4.5 us lay inside it; the new one lies before it. Figures of the
steady bench thus carry about 1 mV of numerical noise at VIN 1.8 V.

What the change leaves out: the 60 mismatch samples no longer start from the enable edge, so
start-up is no longer simulated with mismatch; it is simulated from the enable edge at every
corner without mismatch (regulation, startup).

The closing clean-clone `.ci/run` on commit 03b8ac5 (empty HOME, `nproc` 8) took 69 minutes
of wall time and 361 CPU-minutes (user and system time of the whole run, from `time`):
the spec check of ldo.toml 3914 s and its faults 35 s, then ldo_core.toml (DRC 55 s, LVS and extraction 12 s, core_accuracy 198 s, the layout fault 7 s). It shared
the machine with another worker's simulations, which ran at nice 19. Its figures are equal to
those of the 50f0c6f run at every row the decks did not change, and within the differences
given above on the steady bench. Run minutes by bench, measured as above (each run's folder,
from its deck to its last log line, 8 runs at a time), against the clean-clone run on 50f0c6f:

| bench | runs | simulated us a run, before → after | run minutes before (50f0c6f) | run minutes after (03b8ac5) |
|---|---|---|---|---|
| iq | 1 | 5.6 → 3.7 | 4.3 | 3.5 |
| ota_gain | 7 | DC → DC | 9.7 | 20.8 |
| ota_startup | 10 | 12 → 12 | 0.2 | 0.3 |
| overload | 5 | 4 → 4 | 16.5 | 25.4 |
| phase_gen | 10 | 1.11 → 1.11 | 6.8 | 14.3 |
| phase_gen_illegal | 5 | 0.42 → 0.42 | 1.5 | 3.0 |
| pm | 10 | 13 → 11.5 | 80.6 | 89.5 |
| pump | 10 | 4 → 4 | 10.2 | 15.7 |
| reenable | 10 | new: 5 | — | 47.8 |
| ref_startup | 10 | 12 → 12 | 0.2 | 0.4 |
| regulation | 11 | 11.5 → 11.5 | 110.2 | 109.0 |
| startup | 2 | 6.6 → 6.6 | 9.9 | 12.7 |
| steady | 62 | 4.5 → 2.5 | 219.1 | 167.7 |
| steady (ldo_core.toml) | 12 | 4.5 → 2.5 | 46.4 | 8.6 |
| all | | | 515.6 | 518.7 |

The run minutes are wall time of single-threaded runs, and this run was far more loaded than
the one on 50f0c6f: the decks that did not change took 1.3 to 2.1 times as long (ota_gain 9.7
against 20.8, phase_gen 6.8 against 14.3, phase_gen_illegal 1.5 against 3.0). At the same load KLU
took a steady run from 141 to 93 CPU-s for the same 4.5 us, and the deck is now 2.5 us. The
regulation runs at typical took 276 to 333 s with KLU in a working tree with three to five
other runs beside them, against 516 to 662 s in the 50f0c6f run with eight; the pm runs about
318 s against about 480 s. Those two pairs differ in load as well, so they are not a clean
measure of the change. The 361 CPU-minutes are still over the 240 that a 2-core
build machine allows within CI's 120 minutes (517 on 50f0c6f). The rest goes to the regulation
bench (11 runs of 11.5 us, each timing the enable from cold), pm (10 runs of 11.5 us), the 62
steady runs, and the new reenable bench (10 runs of 5 us); this run's load inflated every
figure, and a run on an idle or 2-core machine was not made.

### The steady window from 1.3 us

The steady deck is now 2.1 us, its four-cycle window from 1.3 us (2.5 and 1.7 us before). A
copy of the deck on commit bb6836a's circuit that printed the old window's figure beside those of
windows from 1.0, 1.2, 1.3, 1.4 and 1.5 us, run as `signoff sim signoff/ldo.toml steady -j 8`
(all 62 runs) and `signoff sim signoff/ldo_core.toml steady` (its 12), both on the extracted
core, gave:

| window from | each run against 1.7 us, ldo.toml (62) | each run, ldo_core.toml (12) |
|---|---|---|
| 1.0 us | -0.10 to +8.33 mV | -0.01 to +0.55 mV |
| 1.2 us | -0.07 to +0.73 mV | -0.01 to +0.11 mV |
| 1.3 us | -0.04 to +0.58 mV | -0.01 to +0.11 mV |
| 1.5 us | -0.04 to +0.58 mV | -0.00 to +0.11 mV |

| row (worst run) | window from 1.7 us | from 1.3 us |
|---|---|---|
| accuracy_mismatch (slow, 0 C, 1.1 V, 5 mA, 30 samples) | 6.736 mV, sample 9 | 6.728 mV, sample 9 |
| accuracy_mismatch_high_vin (fast, 70 C, 1.8 V, 0.5 mA, 30 samples) | 13.818 mV, sample 1 | 14.062 mV, sample 1 |
| accuracy_hot_low_vin (fs_cold, 70 C, 1.1 V, 0.5 mA) | 9.738 mV | 9.802 mV |
| low_vin_stretch (slow, 0 C, 1.0 V, 2 mA) | 1.941 mV | 1.944 mV |
| core_accuracy (ldo_core.toml, 12 points) | 11.423 mV, fast 1.8 V 0.5 mA | 11.471 mV, same point |

The window from 1.0 us reads VIN 1.0 V, 2 mA before it has settled (10.27 against 1.94 mV). From
1.3 us on, the one run that moves by more than 0.2 mV at VIN 1.1 V is sample 17 of
accuracy_mismatch (+0.58 mV): its VOUT is still 0.6 mV off between 1.5 and 1.7 us, which the
later window leaves out, so the earlier window reads more error, not less. At VIN 1.8 V the
figures carry the bench's numerical noise of about 1 mV (above). The same whole-bench run with
the 2.5 us deck took 7108 CPU-s (user and system time from `time`, 8 runs at a time on an
otherwise idle machine, `nproc` 8): 115 CPU-s a run, 46 CPU-s per simulated us of the regulator.
The cut takes 0.4 of 2.5 us off each of the 74 steady runs, about 16% of the bench.

### Where a regulator run's time goes

One steady run (slow, 0 C, 1.1 V, 5 mA, sample 1, 2.5 us; its run deck copied from the run folder
and run by hand with `.options acct` and `rusage all`) took 97 s: 94.7 s of analysis, of which
71.9 s loading the matrix (evaluating the devices), 10.8 s factoring and 2.7 s solving, over
6654 timepoints (5738 accepted, 916 rejected) and 29029 Newton iterations (4.4 a timepoint), with
4392 equations. The device models take three quarters of the time. The extracted core holds
409 MOSFETs, 208 of them the pass device's fingers, each a device of its own in the extracted
netlist (the schematic's one instance with nf 208); with the amplifier's 51, the reference's 66
and the phase generator's 300 or so, the pass device is about a quarter of the device
evaluations. A pass device drawn with fewer, wider fingers would cut that share; it changes the
layout and every figure, and was not tried.

### The closing run (review finding E8)

The clean-clone `.ci/run` on commit d27f545 (empty HOME, `nproc` 8, no other simulation on the
machine until its last 12 minutes, when one single-threaded model run shared it with the last
four regulation and reenable runs) took 62.8 minutes of wall time and 460 CPU-minutes (27480 s
user and 136 s system time of the whole run, from `/usr/bin/time -v`): make test 3 s, the spec
check of ldo.toml 3322 s and its faults 62 s, then ldo_core.toml with DRC 80 s, LVS 12 s,
extraction 10 s, core_accuracy 366 s and the layout fault 10 s. Both configurations gave the
verdicts of the run before (SIGNOFF OPEN on ldo.toml with model_load_regulation open, SIGNOFF
PASS on ldo_core.toml), and the figures of the regulation, startup, iq and reenable benches are
equal, to the digits recorded, to those of `signoff sim` of the same benches on commit bb6836a;
the steady bench's are those of the window from 1.3 us above. Run minutes by bench (each run's folder, from
its deck to its last log line; with at most 8 single-threaded runs on 8 cores they sum to
466 minutes, close to the 460 CPU-minutes):

| bench | runs | simulated us a run | run minutes, 03b8ac5 (loaded) | run minutes, d27f545 (idle) | CPU-s per simulated us |
|---|---|---|---|---|---|
| steady | 62 | 2.1 (2.5 before) | 167.7 | 134.4 | 62 |
| steady (ldo_core.toml) | 12 | 2.1 (2.5 before) | 8.6 | 36.6 | 87 |
| regulation | 11 | 11.5 | 109.0 | 102.1 | 48 |
| reenable | 10 | 5 | 47.8 | 66.1 | 79 |
| pm | 10 | 11.5 | 89.5 | 57.8 | 30 |
| overload | 5 | 4 | 25.4 | 28.2 | 85 |
| ota_gain | 7 | DC | 20.8 | 11.6 | |
| pump | 10 | 4 (pump alone) | 15.7 | 7.3 | |
| phase_gen, phase_gen_illegal | 15 | 1.11, 0.42 | 17.3 | 7.9 | |
| startup | 2 | 6.6 | 12.7 | 6.6 | 30 |
| iq | 1 | 3.7 | 3.5 | 2.5 | 40 |
| ota_startup, ref_startup, ref_stability | 30 | blocks alone | 0.7 | 0.4 | |
| faults (johnson_plain, ota_startup_open, xms_pwell_to_drain) | 18 | | | 4.3 | |
| all | | | 518.7 | 465.6 | |

The 03b8ac5 figures are wall minutes on a machine shared with other runs; its 361 CPU-minutes
from `time` do not square with its 519 run minutes and this run's 460 CPU-minutes, and the
difference was not looked into; this run's two measures agree. Figures per simulated us spread
from 30 to 87 CPU-s with the same circuit: the held pump (pm) and the start-up are cheap, a
restart (reenable) and the overload pulse are dear, and runs that shared the machine with many
others (the steady bench) cost more than the same deck alone (46 CPU-s per us, above).

**Not met: 460 CPU-minutes against the 240 that a 2-core build machine allows within CI's
120 minutes.** On 2 cores this run would take about 230 minutes. Nothing was dropped or eased
for the cuts above. Where the rest goes, in CPU-minutes of this run: the regulator's transient
benches take 434 of the 460 (steady 171 over its 74 runs, regulation 102, reenable 66, pm 58,
overload 28, startup and iq 9), at 30 to 87 CPU-s per simulated us; the blocks alone take 27.
Why each stays as it is:

- steady: 74 runs because the locked rows ask for 30 mismatch samples at slow and the project's
  rows 30 at fast, VIN 1.8 V and 14 more points; 2.1 us a run is the DC start's settling (1.3 us,
  the table above) and four pump cycles.
- regulation: 11 runs of 11.5 us, since enable_overshoot and function_typical time the enable
  from cold and each load level needs its settling and its window.
- reenable: 10 runs of 5 us, the settled regulator, the disable and the restart.
- pm: 10 runs of 11.5 us, two probe windows of one 400 kHz period each with their settling.

A regulator run spends three quarters of its time evaluating devices (above). The levers left
are the device count and the timepoints: the pass device's 208 extracted fingers are about a
quarter of the device evaluations, and the phase generator's 300 transistors set most of the
timepoints at every clock edge. Both change the circuit or its layout and every figure; neither
was tried in this step.

### The model bench and the run on 7ddd90e

The model bench (`model`, scripts/model_bench.py) adds, at each of the five corners, one run of
the whole regulator (4.2 us), one of the pump alone (4 us), the OTA's two operating points and
DC sweeps, one operating point with 30 mismatch copies of the OTA and the reference (about 70 s
of one core, most of it the mismatch parameters), and one .noise: 21.7 CPU-minutes for the five
corners, measured by `time` for `signoff sim signoff/ldo.toml model -j 3` on a machine running
three other simulations. Its planted fault (ota_tail_ratio) reruns the row model_accuracy, and
so the whole bench, at every corner, one corner after another, as signoff runs each fault's
corners: about 22 more CPU-minutes and about 25 minutes of wall time at the end of the run.

The clean-clone `.ci/run` on commit 7ddd90e (empty HOME, `nproc` 8) shared the machine for its
first 100 minutes with two 200-sample mismatch records (`make mc`'s two conditions, seven
single-threaded runs at nice 5), so its wall time and run minutes are not those of an idle
machine: 104.2 minutes of wall time and 421.7 CPU-minutes (25154 s user and 150 s system time of the
whole run, `/usr/bin/time -v`), rc 0, SIGNOFF PASS on both configurations. The CPU figure is
below the 460 of d27f545 although the run did more; the difference was not looked into. Run minutes by bench, each run's folder from its
deck to its last log line, inflated by the sharing:

| bench | runs | run minutes, d27f545 (idle) | run minutes, 7ddd90e (shared) |
|---|---|---|---|
| steady | 62 | 134.4 | 178.0 |
| regulation | 11 | 102.1 | 150.4 |
| pm | 10 | 57.8 | 117.5 |
| model, and its fault | 5 + 5 | none | 78.2 |
| reenable | 10 | 66.1 | 68.1 |
| overload | 5 | 28.2 | 32.7 |
| ota_gain | 7 | 11.6 | 29.4 |
| pump | 10 | 7.3 | 22.2 |
| startup, iq | 3 | 9.1 | 21.4 |
| phase_gen, phase_gen_illegal | 20 | 7.9 | 22.5 |
| ota_startup, ref_startup, ref_stability | 40 | 0.4 | 2.5 |

**Not met: 421.7 CPU-minutes against the 240 that a 2-core build machine allows within CI's
120 minutes.** The model bench and its fault add about 44 CPU-minutes to the 460 of the run on
d27f545. A cheaper fault is within reach: the row model_accuracy binds at fast, and a row held
at that corner alone would rerun one model bench, not five; it was not changed in this run.

### The run on 403a485

The clean-clone `.ci/run` on commit 403a485 (a change to documents alone; empty HOME, `nproc` 8,
no other simulation on the machine) took 123.9 minutes of wall time and 779.3 CPU-minutes
(46542 s user and 216 s system time, the shell's `time` over the whole run), rc 0, SIGNOFF PASS
on both configurations. signoff printed 5333 s for the regulator's spec rows and 1697 s for its
faults, and 376 s for ldo_core's spec rows. The run folders were not kept, so there is no
per-bench split for this run.

**Not met: 779.3 CPU-minutes against 240, and 123.9 minutes of wall time on 8 cores against
CI's 120.** The figure is nearly twice the 421.7 recorded for 7ddd90e, whose circuit and
configurations are the same as 403a485's; the two were measured by different timers
(`/usr/bin/time -v` there, the shell's `time` here), and why they differ was not looked into.
Until it is, 779.3 is the figure to plan against.

### Where the 779 CPU-minutes went, and the cut on 3b49964

Each regulator bench run once, eight `signoff sim` runs side by side on commit f7c54f0 (one
bench each, one ngspice thread each, user and system time from `/usr/bin/time`): regulation
(typical, VIN 1.8 V) 1075 CPU-s, pm (typical, 1.1 V) 688, model (typical) 660, startup (slow,
5 mA) 506, reenable (typical, 1.1 V) 406, overload (typical) 396, iq 315 and steady 157 a run
(two runs at slow). Multiplied by each bench's runs (steady 74 with ldo_core.toml's, regulation
11, pm 10, reenable 10, model 5 and 5 more in its fault) they give about 778 CPU-minutes with
the block benches, the 779 of the run on 403a485. The model bench's own split at typical, from
its logs' times: the whole regulator 338 s, the pump 143 s, the 30 mismatch copies 138 s, the
OTA 36 s.

The regulator's expanded netlist (ngspice's `listing e` of a steady run deck) holds 800
MOSFETs: 407 in the extracted core, 208 of them the pass device's fingers, 300 in the phase
generator, 45 in the reference, 45 in the OTA and 2 in the load mirror. Three changes, each
kept only where its figures held:

- **The pass device in 52 fingers of 20 um** (W 1040 um and L 0.35 um as before): 644 MOSFETs.
  Two copies of one steady run deck (slow corner, 70 C, VIN 1.1 V, 0.5 mA; the extracted
  netlist hand-edited from 208 fingers to 52 of four times the width), run side by side and both
  with the device bypass of the table below on, took 134 and 108 CPU-s. The drawn core passes DRC and LVS and grows from 1.7471e5 to 1.8369e5 um2.
- **model_blocks.** The row model_accuracy reads a bench that runs the pass device, the pump and
  the OTA alone at 0.5 and 5 mA (`model_bench.py --blocks`): 124 CPU-s at typical and 148 at
  fast, against 517 for the whole model bench at fast (52 fingers, `signoff sim` side by side), so the tail-ratio fault, which reruns that
  row at five corners with two cores, reruns no whole regulator. With the fault planted the
  bench reads 33.1 mV at fast (limit 24 mV).
- **KLU for the 30 mismatch copies** (benches/model_offset.sp): 135 against 70 CPU-s, the same
  printed samples, run by hand from the typical run folder.

Tried on copies of the same steady run deck and not taken:

| option | timepoints | CPU against the base | figures | why not |
|---|---|---|---|---|
| base (KLU, trapezoidal, trtol 7) | 5612 | — | 4.7201 mV | |
| `bypass=1` (ngspice's device bypass) | 5603 | −12% beside the base; −1 to −13% in the eight benches' runs above, repeated side by side | at typical, 1.1 V: pm_light 64.30 to 59.31 deg, pm_heavy 87.93 to 83.24 deg, held_alpha 0.813 to 0.741, held_offset_drift 0.67 to 3.36 mV, model_load_regulation 0.97 to 3.18%; low_vin_stretch 1.944 to 2.215 mV | the held pump's floating nodes lose charge when their devices are skipped |
| `trtol=10` | 4793 | −6% | 4.7819 mV | it loosens the local error control that the ripple and settling figures rest on |
| `trtol=20` | 3979 | −17% | 4.8005 mV | as above |
| `method=gear` | 8289 | +50% | 4.6243 mV | slower |

The clean-clone `.ci/run` on commit 3b49964 (empty HOME, `nproc` 8, no other simulation on the
machine) took 92.3 minutes of wall time and 683.1 CPU-minutes (40801 s user and 187 s system
time, the shell's `time` over the whole run), rc 0, SIGNOFF PASS on both configurations:
ldo.toml's spec rows 4901 s (5333 s on 403a485), its faults 314 s (1697 s), then ldo_core.toml
with DRC 69 s and its spec rows 297 s (376 s). Run minutes by bench, each run's folder from its
command file to its last log line, eight runs at a time:

| bench | runs | run minutes |
|---|---|---|
| steady | 62 | 164.6 |
| regulation | 11 | 158.7 |
| pm | 10 | 97.2 |
| reenable | 10 | 58.1 |
| model | 5 | 38.7 |
| ota_gain | 7 | 29.5 |
| overload | 5 | 24.6 |
| phase_gen | 10 | 22.5 |
| pump | 10 | 16.9 |
| startup | 2 | 13.0 |
| model_blocks | 5 | 9.8 |
| phase_gen_illegal, iq, ref_stability, ref_startup, ota_startup | 36 | 10.3 |
| all of ldo.toml's spec rows | 173 | 643.9 |
| steady (ldo_core.toml) | 12 | 28.0 |

Its figures against the run on 7ddd90e (208 fingers): each row's least, typical and greatest
figure within 0.36 mV, 0.84 degrees and 0.54 points of model_load_regulation (doc/datasheet.md).

**Not met: 683 CPU-minutes against 240, and 92.3 minutes of wall time on 8 cores.** The spec
rows kept all eight cores busy to the end (644 run minutes in 4901 s), so the wall time is the
work over eight cores. What is left: the 74 steady runs (the locked 30 samples, the project's
30 and 14 points), regulation and pm (11 and 10 runs of 11.5 us) are two thirds of it, and
the phase generator's 300 transistors are now 47% of each regulator run's devices. Nothing was
dropped or eased.

### The run on 89e2791: the configurations side by side

Commit 89e2791 changes no deck or circuit: .ci/run starts ldo_core.toml's run beside
ldo.toml's and prints its log when it ends, and the project's rows with long runs (overload,
re-enable, the model's blocks) come first in ldo.toml, the 30 steady samples of
accuracy_mismatch_high_vin last. Its clean-clone `.ci/run` (empty HOME, `nproc` 8, no other
simulation on the machine) took 78.5 minutes of wall time and 593.3 CPU-minutes (35430 s user
and 165 s system time, the shell's `time`), rc 0, SIGNOFF PASS on both configurations, with
every figure of both values.csv files equal to the run on 3b49964. ldo.toml's spec rows took
4468 s and its faults 231 s; ldo_core.toml, beside them, DRC 156 s and its spec rows 520 s.
The run minutes of ldo.toml's spec rows summed to 586.8 against 643.9 for the same runs on
3b49964 (regulation 155.9 against 158.7, steady 140.1 against 164.6, pm 97.2 both times); the
decks and figures are the same, and why the same runs took 9% less was not looked into.

**Not met: 593 CPU-minutes against 240.** The wall time, 78.5 minutes on 8 cores, is inside
CI's 120 minutes and 45 minutes below the run on 403a485; a 2-core machine would take about
300 minutes.
