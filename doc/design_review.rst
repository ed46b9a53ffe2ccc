Design review
=============

The plan was reviewed twice by reading and hand calculation, before any simulation (R1 to R9,
then S1 to S3). The corners were then reviewed on the schematic (C1 to C5), and the drawn core on
its extraction (E1 to E8). Each row gives the
failing case, its severity, the fix, the run that covers it and what that run showed. Unless a
row says otherwise, the figures are from the whole ``signoff run signoff/ldo.toml`` of the
clean-clone CI run on commit 47e83ad (schematic).

.. list-table::
   :header-rows: 1
   :widths: 5 26 7 22 20 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - What the run showed
   * - R1
     - Transfer-switch p-wells tied to VE or VG forward-bias while the slice samples VR, so VE
       clamps near VR + 0.6 V above VIN of about 1.4 V.
     - high
     - p-well and bootstrap reference on the bucket side of each switch
     - pump bench (pump_pwell_forward, pump_oxide), VE swept 0.2 V to VIN − 0.1 V; accuracy at
       VIN 1.8 V
     - worst p-well forward bias 0.233 V (fast, 1.8 V; limit 0.35 V), worst oxide 1.707 V
       (slow, 1.8 V; limit 1.8 V); accuracy 10.3 mV at VIN 1.8 V
   * - R2
     - The Miller capacitor had no block that held both VE and VOUT, so the loop would oscillate.
     - high
     - C_c inside ``ota`` between OUT and a CC pin tied to VOUT
     - pm_light, pm_heavy
     - 58.5° light and 84.8° heavy at the worst corner (sf_hot, 1.8 V)
   * - R3
     - The switched load of entering slices cuts the OTA's gain, and a model fed the unloaded
       gain is 2.4 times optimistic on load regulation.
     - medium
     - gain budgeted into the switched load, g_sc measured on the pump
     - ota_loaded_gain (ota_gain bench, 330 kohm load); pump bench gsc_us
     - 46.1 dB at slow (budget 46 dB); g_sc 4.9 to 6.3 uS over the corners
   * - R4
     - Phase margin at 0.5 mA, with the second pole near 2.7 MHz and the refresh zero at
       1.6 MHz inside the planned crossover.
     - high
     - crossover at most 1.5 MHz, alpha at least 0.45
     - pm_light at every corner and both VIN
     - 58.5° to 74.2°, crossover 1.06 to 2.29 MHz (the nulling resistor carries the margin
       above 1.5 MHz at VIN 1.8 V); alpha below 0.45 at fast and fs_cold, see C1
   * - R5
     - HOLD putting all eight slices in transfer raises alpha and hides the refresh lag, so the
       pm bench reads high.
     - medium
     - HOLD gates the clock and every slice keeps its phase
     - pm_held_slices, phase_hold
     - 4 slices in transfer while held (typical, 1.1 V); no phase edge under HOLD at any corner
   * - R6
     - An overload that pins VE at 0 V gives Vsg of 1.83 to 1.87 V at VIN 1.8 V, slow, 0 C.
     - high
     - OTA output clamped to 0.1 V and VR − 1.8·A kept within the oxide margin
     - gate_drive_limit (15 mA pulse closes the regulation run); short_gate_drive
     - 0.917 V with the pulse (slow, 1.1 V) and 1.639 V with VOUT shorted (slow, 1.8 V), limit
       1.8 V
   * - R7
     - A plain Johnson counter has an illegal eight-state cycle that no bench starting from EN
       low would see.
     - medium
     - self-correcting counter, D1 = Q0·(Q1 + ¬Q3)
     - phase_recovery (counter started in an illegal state); planted fault johnson_plain
     - legal sequence after 5 clocks at every corner (limit 8); the plain counter fails the row
   * - R8
     - A slow-ramp start-up timed from the ramp's start cannot pass, and a short ramp hides the
       case.
     - medium
     - 5 us ramp timed from VIN crossing 1.1 V
     - ota_startup, reference_startup; planted fault ota_startup_open
     - OTA 0.32 us and reference 1.12 us at slow, 1.1 V (limit 2 us); the fault is caught
   * - R9
     - Deck lengths could not hold the sequences, and the CI time rested on no count.
     - medium
     - deck lengths from their sequences, CPU time measured before budgeting
     - ``doc/ci-time.md``
     - regulation 11.5 us, pm 13 us, steady 4.5 us; CI 32 to 37 minutes on 8 cores
   * - S1
     - The 15 mA overload pulse never drives VE to its clamp, so gate_drive_limit cannot catch
       an oxide violation.
     - high
     - a bench in which a kit nfet holds VOUT near 0 V for 1.5 us at VIN 1.8 V
     - short_gate_drive at every corner
     - 1.582 to 1.639 V (limit 1.8 V)
   * - S2
     - The pump's switched load current g_sc·(VE − VR) becomes a large input error at high VIN
       and light load, where no mismatch row looks.
     - high
     - larger OTA gm (recycling folded cascode), B's bottom plate over a shield on C's top,
       and the divider's ratio carries the pump's remaining loss
     - accuracy at VIN 1.8 V; accuracy_mismatch_high_vin (30 samples at fast, 70 C, 1.8 V,
       0.5 mA); pump bench vos_hi_v
     - accuracy 10.3 mV, worst mismatch sample 13.6 mV (limit 24 mV); delivered V_OS at
       VE = VIN − 0.1 V within 5 mV of the law at every corner
   * - S3
     - With VE resting low while disabled, VOUT overshoots to about 1.4 V at enable.
     - high
     - the OTA pulls VE to VIN while EN is low; on the drawn core, the reference's RDY enables
       the OTA and releases the pass gate once the reference runs, because VOUT otherwise rose
       before VAIN − VR had settled
     - enable_overshoot at every corner, VIN 1.8 V, 0.5 mA
     - 8.3 to 11.3 mV above 0.8 V (limit 24 mV); on the drawn core 136.8 mV at fast before RDY
       (whole run on commit f0108d0), 7.5 to 19.5 mV with it (regulation bench, commit
       823dc97)
   * - C1
     - The held pump was not the running pump at fast and fs_cold: α read 0.09 to 0.36 while
       VE drifted by hundreds of mV under HOLD.
     - high
     - XMPY and XMOFF (lvt pfets at Vgs = 0, 35 and 72 nA at fast, 70 C) at L 1; a drifting VE
       also spoiled the α figure, so the drift has a row of its own
     - held_alpha, held_offset_drift (pm bench, every corner, VIN 1.1 and 1.8 V)
     - schematic (pm bench on commit 31ca01e): α 0.78 to 0.85, drift 0.40 to 1.89 mV.
       Extracted (CI run on b029618): α 0.74 to 0.81 and drift 0.6 to 2.2 mV, except 172 mV at
       fs_cold, VIN 1.1 V, where the bootstrapped switches passed too little. With the 128 fF
       bootstrap (whole signoff run on commit f0108d0, extracted): α 0.750 to 0.817, drift
       0.56 to 2.31 mV at every corner and both VIN; with the stacked buckets (whole run on
       commit d10e47f): α 0.752 to 0.820, drift 0.60 to 2.44 mV
   * - C2
     - The offset carried little of the low-VIN end, and W and A had not been sized together.
     - medium
     - none: 1040 um and A = 0.075 kept against a 320 um device at A = 0.23
     - ``doc/window-sizing.md`` (benches/baseline.sp, then the rows on both points, schematic)
     - the 320 um point lost turn-down at fs_cold, 1.1 V (accuracy 246 mV, load regulation
       4.83 mV/mA): smallest margin −926 % against 5.2 % for 1040 um
   * - C3
     - The ripple was the slices' entry kicks, with 7 % margin: VG lent 36 fC and dipped 8 mV
       at each entry.
     - high
     - VG's transfer switch closes after VE's (its XMTG at L 0.5 on the schematic, L 0.7 on the
       drawn core); on the drawn core each slice's buckets in one column with B stacked over C
       (107 fF from the chain to fixed nets, the same in every slice), and 11.8 pF from VE to
       VOUT
     - ripple, ripple_stretch; pump_pwell_forward for the floating B top
     - schematic (regulation bench, commit 77824b7): 2.50 to 3.30 mV over fs_cold and fast at
       both VIN, from 3.07 to 4.63 mV. Extracted (CI run on b029618): 3.0 to 13.4 mV, 8 of 10
       points over 5 mV. Extracted with XMTG at L 1, the 128 fF bootstrap and the OTA at 1.5
       times its bias (whole signoff run on commit f0108d0): 1.3 to 2.9 mV at VIN 1.1 V, 7.0 to
       10.1 mV at 1.8 V; a 5 MHz part came from slices whose routes differed. With the
       column array, the stack and the bypass (regulation bench at every point, commit
       823dc97): 0.6 to 1.3 mV at VIN 1.1 V, 2.5 to 4.4 mV at 1.8 V, worst at sf_hot; the 2 mV
       stretch row is missed at 1.8 V
   * - C4
     - The block benches had not been run at the crossings the ranges allow.
     - medium
     - ``make -j3 crossings`` (benches/crossings.toml, six crossings at VIN 1.1 V)
     - ``doc/crossings.md`` (schematic, commit 7b99c84)
     - every block works at every crossing and the regulator holds 9.5 mV; the OTA's loaded
       gain was 43.8 to 45.3 dB at fast hot crossings and the window rule misses by 24 mV at
       fs, 70 C. Both cases are rows now: ota_loaded_gain_hot_low_vin 47.5 dB at fs, 70 C,
       1.1 V (limit 46 dB) and accuracy_hot_low_vin 8.2 mV there at 0.5 mA (limit 24 mV), whole
       run on commit d10e47f and ``signoff sim`` on it
   * - C5
     - The well junctions were linear capacitors in the schematic because the kit's diode models
       stall the solver.
     - medium
     - the extracted core carries what Magic extracts: linear capacitance from p-well to deep
       n-well and from deep n-well to substrate, no diode
     - pump_pwell_forward on the extracted core (the switch's drain junction models the p-well
       to channel diode); well_diodes in ``signoff/pending``
     - 0.170 V at worst (fast, 1.8 V; limit 0.35 V; CI run on b029618), 0.309 V at sf_hot,
       1.8 V with XMTG at L 1 (whole signoff run on commit f0108d0), 0.246 V at sf_hot, 1.8 V
       with XMTG at L 0.7 and the stacked buckets (whole run on commit d10e47f); no diode is
       extracted, so no run could show a solver stall on one
   * - E1
     - The drawn core's B units and half of its bypass were cap_mim_m3_2 stacked over C, not the
       cap_mim_m3_1 buckets the specification names, and metal5 covered the array.
     - high
     - every bucket and bypass unit cap_mim_m3_1, slice k's four units in column k (C, B, B, C)
       with dummies; every top plate on M, B's bottom plate BT over a metal2 shield tied to CT;
       the VG switch bootstrapped from CT; the divider at the new loss (ratio 0.129)
     - DRC, LVS and every row of both configurations on the extracted core; pump bench
       (chain capacitance, delivered offset); ripple
     - whole ``signoff run`` of both configurations on commit 56f64dd (extracted): DRC and LVS
       clean, no cap_mim_m3_2 in the core; 133 fF from the chain to fixed nets a slice
       (CT 87.7, M 18.1, BT 27.0) against 107 fF stacked; ripple 3.88 mV at worst (typical,
       1.8 V), 3.74 mV at sf_hot and 3.61 mV at fast, 1.8 V, against 4.39 mV at sf_hot on the
       stacked core; every locked row met except the two that are not built
   * - E2
     - The reference's three loops, the threshold loop with its positive path through MP1 and
       the VR and VAIN flipped followers, which drive the pump's switched buckets through
       1.8 kohm, had no stability bench.
     - serious
     - the bench ref_stability: each loop broken at one point by Tian's two injections, VR and
       VAIN loaded by the held pump and by its averaged load in kit devices; no circuit change
       needed
     - reference_stability (pm_min_deg at least 45°) at every corner, VIN 1.1 and 1.8 V
     - ``signoff sim signoff/ldo.toml ref_stability`` at every corner and both VIN on commit
       dba4704 (schematic of the reference): smallest margin 53.9° (VR follower, sf_hot, 1.8 V,
       held pump, crossing 3.42 MHz); threshold loop 56.8° (slow, 1.8 V), VAIN follower 60.0°
       (sf_hot, 1.1 V); a transient of the VR break with the running pump (scratch decks) gave
       64.6° where the held case reads 53.9°; the closing clean-clone CI run on commit d27f545
       (reference a schematic, core extracted) gives 53.85° at the same point, 66.19° at best
   * - E3
     - A disable of a few hundred nanoseconds, or less, and a re-enable while the buckets, the
       decaps and VOUT still hold charge was not covered; the first enable was. Disabled for
       50 ns at 0.5 mA and enabled again, the regulator overshot by 70.4 mV at fast, VIN 1.8 V:
       RDY started the OTA's bias, whose start-up kick pulled VE down; VE had fallen with VOUT
       while disabled; and MP1's filter capacitor still held charge, so VR restarted hotter.
     - moderate
     - the bench reenable (50 ns off at 0.5 mA, before the mend the worst of 50 ns to 1 us at
       0.5 and 5 mA, started from a DC solution) and the row reenable_overshoot (24 mV, every
       corner, both VIN ends); the OTA's bias runs from EN and a new RDY pin holds its output
       at VIN until the reference is ready (XMOFFD W 2, XMPULL W 16); MP1's filter capacitor is
       emptied while disabled; the ready timer's capacitor is 0.18 pF (was 0.12 pF); seven
       attempts in doc/failures.md
     - reenable_overshoot; regulation, startup and iq benches for what the mend could move;
       the ota_startup_open fault
     - before: ``signoff sim signoff/ldo.toml reenable`` at every corner and both VIN on the
       working tree of commit 7094830 (extracted core), 16.6 to 70.4 mV, six of ten points over
       24 mV. After, on the commit that lands the mend (extracted core): the same command gives
       3.7 to 12.2 mV, worst at fs_cold, 1.8 V; copies of the deck at fast, 1.8 V with 50 ns to
       1 us off at 0.5 and 5 mA peak at the settled ripple's top (9.5 to 11.8 mV);
       ``signoff sim signoff/ldo.toml regulation startup iq`` meets every row (enable overshoot
       12.1 mV, start-up 3.26 us, quiescent current 143.5 uA); ``signoff run signoff/ldo.toml
       --only faults`` still catches ota_startup_open; the closing clean-clone CI run on commit
       d27f545 gives reenable_overshoot 3.69 to 12.16 mV (worst fs_cold, 1.8 V), enable_overshoot
       12.14 mV, and catches ota_startup_open. Not bounded by a row: VOUT falls to 0.38 V (fast,
       1.8 V) or near VSS during the restart, since the pass gate waits for RDY
   * - E4
     - ``make sim`` on a fresh clone stopped on the missing drawn core.
     - medium
     - every make target that runs a configuration depends on the GDS, which is drawn when
       missing or older than its script
     - ``make sim`` on a fresh clone, then ``.ci/run`` on the same clone
     - ``make sim`` on a fresh clone of the closing commit drew the core and ran, then ``.ci/run``
       on the same clone passed (doc/ci-time.md)
   * - E5
     - ip/ota.spice is a recycling current-mirror OTA, with no cascode in its signal path, but
       the documents called it a recycling folded cascode.
     - medium
     - named for what it is in the README and doc/design.md; the table of changes says why the
       folded cascode was left, with its figures
     - reading README.md and doc/design.md
     - the table of changes cites VE at 1.661 V at fast, 70 C, VIN 1.8 V, 0.5 mA (steady deck
       copy, commit a67b418) and the folded cascode's loaded gain of 24 to 71 V/V at VIN − 0.3 V
   * - E6
     - core_accuracy's extracted item stood as a 'tool:' row, but the failure came from listing
       the undrawn blocks as cells.
     - medium
     - signoff/ldo_core.toml lists only the drawn ldo_core; the steady deck includes the other
       blocks' files, which signoff drops where they are cells
     - core_accuracy, extracted item, at every corner of ldo_core.toml
     - 11.6 mV at fast, VIN 1.8 V, 0.5 mA, the extracted item judged and passed; the
       configuration ends SIGNOFF PASS (whole run on commit 56f64dd)
   * - E7
     - At slow, 0 C, 5 mA the regulator with the pump held 24 mV to about the same VIN as
       without it: the divider's k·VIN covered a loss that exists only at VE's top.
     - high
     - the least-loss plates and the CT-bootstrapped VG switch halve the loss (about
       0.035·(VE − VR)); k = 0.054 lowers the offset at VE's bottom by 28 mV; the remaining
       conflict with the light-load rows at A = 0.075 is recorded in doc/design.md
     - pump bench at every corner; steady and baseline decks at slow, 0 C, 5 mA, VIN 0.97 to
       0.88 V
     - at VE's bottom the delivered offset is VAIN − VR, −0.2 mV at slow, 1.1 V (+26 mV on commit
       a67b418); at slow, 0 C, 5 mA the regulator gives 2.1, 13.6, 66.5 and 216.1 mV at VIN 0.97,
       0.94, 0.91 and 0.88 V against 4.2, 15.0, 41.2 and 86.4 mV without the pump, so both hold
       24 mV to about 0.93 V; not mended, the conflict is in doc/design.md (commit 56f64dd)
   * - E8
     - The clean-clone CI run spent about 520 CPU-minutes (517 on commit 50f0c6f), so a 2-core
       build machine could not finish it within CI's 120 minutes; the steady bench's 62 runs
       (mismatch and stretch) took half, each waiting 3.7 us for a start-up that no steady row
       measures.
     - serious
     - KLU for every regulator transient; the steady, iq and pm decks start from a DC solution
       with the regulator enabled (2.1, 3.7 and 11.5 us against 4.5, 5.6 and 13 us; the steady
       window from 1.3 us, each of its runs within −0.04 to +0.58 mV of the later window); the
       pump bench saves only what it reads; no row, corner, ``at`` point, sample or limit changed.
       Not met: the rest and why are in doc/ci-time.md
     - the whole CI run (doc/ci-time.md, per bench before and after)
     - closing clean-clone CI run on commit d27f545 (idle machine, ``nproc`` 8): green, 460
       CPU-minutes and 62.8 minutes of wall time, against 517 and 70 on 50f0c6f; over the 240
       CPU-minutes by 220, of which the regulator's transient benches take 434 (steady 171,
       regulation 102, reenable 66, pm 58); the steady window's figures equal those of the later
       window within −0.04 to +0.58 mV a run (``signoff sim`` of the bench with both windows on
       commit bb6836a)
   * - E9
     - Documents gave the specification's offset law as delivered; the datasheet printed the
       transistors' mismatch table as the model's.
     - medium
     - delivered law; model's own figures
     - reading the documents
     - extracted pump bench, 56f64dd: +35 to +48 mV at VIN 1.8 V
