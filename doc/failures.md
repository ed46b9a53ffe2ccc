# Design failures

Each entry is a failure met while designing, with its cause and the fix.
Unless an entry names its run, its figures come from single-bench runs (`signoff sim` of the
bench named, or of the block's own bench) on the schematic of a working copy at the time; those
runs were not kept.

## Offset pump

- Symptom: a 2 us pump block run took over ten minutes.
  Cause: the deck's `.tran 0.1n` step also set the largest time step, so ngspice took at least
  20,000 steps whatever the waveforms did.
  Fix: `.tran 1n` in every bench; the edges still get small steps from the truncation-error control.
- Symptom: whole-regulator runs took 150 CPU-s per simulated us, and a pump run at VIN 1.8 V with VE
  at 1.7 V did not finish in ten minutes.
  Cause: the kit's pw2dn and ps2dn diode models, placed for the deep n-well junctions, made the
  Newton iteration crawl once the p-well came within 0.1 V of VIN (13,000 iterations for 0.2 us).
  Fix: the well junctions are their reverse-bias capacitance; the switch's drain junction still
  models the diode that R1 is about. The pump bench now takes 20 s, the regulator about 45 CPU-s/us.
- Symptom: a transfer switch's gate reached 1.875 V above its VE terminal at fast, VIN 1.8 V.
  Cause: when a slice enters transfer, the B side lifts M and pushes C's top above VE before the VE
  switch conducts, and the 145 fF bootstrap capacitor gave 0.9·VIN of gate drive on top of that.
  Fix: a 72 fF bootstrap capacitor (about 0.85·VIN); the worst oxide is now 1.77 V.
- Symptom: MIM bottom-plate estimates sat on CT and M while the instances put the plates on M and BT.
  Cause: the cap_mim_m3_1 terminals were taken in the wrong order (c1 is the bottom plate).
  Fix: C is drawn with its bottom plate on CT and B with its bottom plate on M, as the estimates say.
- Symptom: the pump drew 8 uS from VE (g_sc), against the 3 uS the plan assumed.
  Cause: each entering slice recharges the bootstrap gate and well nodes, the MIM bottom plates and
  the p-well junctions of its two transfer switches from VE.
  Fix: not yet. The error this causes, g_sc·(VE − VR)/gm, is held down by the OTA's larger gm; the
  switch parasitics are to be cut in the next revision.
- Symptom: at fast, VIN 1.8 V, 0.5 mA, VOUT sat 59 mV high, load regulation was 6.8 mV/mA, settling
  2.2 us and the enable overshoot 39 mV (whole `signoff run` on commit 696b72d, schematic).
  Cause: VE had climbed to VIN − 0.03 V, beyond the OTA's linear range, because VG sat 98 mV
  below VE where the law asks for 0 at VIN 1.8 V. The pump delivered 61 mV less than VAIN − VR:
  each entering slice charges M's bottom plate, its B top node and the bootstrap nodes partly from
  VG, and in steady state B gives that charge up (pump bench: V_OS −71 mV at VE 1.7 V). The
  buckets then return the charge to the reference, and its 5 kohm output resistors moved VR up
  30 mV and VAIN down 8 mV.
  Fix: B's bottom plate lies over a shield tied to CT, so its 30 fF sits across C (17 mV); the
  reference's output resistors are 1.8 kohm; the remaining loss, 0.031·VIN with VE at the top, is
  added to the divider's ratio, so the delivered V_OS follows A·(VIN − 1.8 V) within 5 mV at
  VE = VIN − 0.1 V at every corner (pump bench). The fast 1.8 V rows are in the results table.

- Symptom: the pump bench loaded VG with 5 pF of MIM, while the pass gate it stands for is about
  1.05 pF (window bench, cgate_pf).
  Cause: a stand-in from the first cut, never matched to the pass device.
  Fix: the bench loads VG with the pass device itself, VOUT held at 0.8 V. On commit 47e83ad the
  worst p-well forward bias went from 0.245 to 0.233 V and the worst oxide from 1.719 to
  1.707 V; the delivered V_OS at the top moved by less than 2 mV.

## Error amplifier

- Symptom: a plain folded cascode reached only gm 0.39 mS at 66 uA, 51 dB unloaded.
  Cause: lvt PMOS folding sources at Vsd 0.16 V have a large gds, and the 2.8 uA cascode branch
  passed only about 60% of the pair's signal current.
  Fix: a recycling folded cascode, which gives 1.45× the transconductance for the same current.
- Symptom: the operating point found the zero-current state once the bias mirror had cascodes.
  Cause: pulling vbp down alone cannot start the loop while vbpc sits near VIN − |Vt|.
  Fix: the start-up node also pulls vbpc down.
- Symptom: a late "last upward crossing" of the supply current (4.4 us at fs_cold, 1.8 V).
  Cause: trapezoidal integration rang on the ammeter current.
  Fix: `.option method=gear` in the start-up bench.
- Symptom: with the start-up broken the bench printed a tiny start-up time.
  Cause: a bias that never starts settles at leakage, whose 90% point is crossed at once.
  Fix: the bench prints t_start_us only when the final supply current exceeds 10 uA.
- Symptom: in deep overload OUT rose again as INP fell further, a sign reversal that could latch
  the loop.
  Cause: the low clamp was gated from vcasn, which rises with the mirror current in overload.
  Fix: a separate clamp reference that does not move in overload.
- Symptom: the loaded gain fell to 24 to 71 V/V at VIN − 0.3 V, where the fast corner needs VE.
  Cause: the stacked lvt folding source and cascode, and the leakage of the high clamp.
  Fix: a mirror output stage whose pull-up is one lvt PMOS; the high clamp is gone. The output
  now reaches VIN − 0.1 V with 30 to 35 dB of loaded gain.
- Symptom: folding node short by 0.07 uA at slow, 1.1 V, gm only 0.38 mS.
  Cause: cascoded recycling diodes sat at Vsd 0.15 V against their mirrors' 0.38 V, so DIBL moved
  the ratio from 2.7 to 3.13.
  Fix: plain diodes, so diode and mirror see the same Vsd.
- Symptom: an NMOS-follower current limit on the folding nodes never engaged.
  Cause: body effect on followers 1.3 V above the substrate.
  Fix: dropped; a current limit of the output is still open.
- Symptom: low clamp at 0.076 V at fast.
  Cause: the mirror pull-down sinks 1.5 times the main device, more than the first cut.
  Fix: wider clamp device and a longer clamp resistor.
- Symptom: supply current σ 7 uA (10%) over 30 mismatch samples.
  Cause: the beta multiplier's ΔVgs of 52 mV amplifies threshold mismatch.
  Fix: K raised from 4 to 8 (ΔVgs about 75 mV).
- Symptom: held-loop phase margin 41 deg at 0.5 mA, sf_hot, VIN 1.8 V, and 48 deg at typical,
  VIN 1.8 V (whole run on 696b72d).
  Cause: crossover at 2.2 MHz, above the plan's 1.5 MHz, with the right-half-plane zero of C_c
  and the OTA's mirror poles close behind; the 100 pF C_c that start-up needs cannot lower it.
  Fix: a 300 ohm nulling resistor in series with C_c inside `ota` (pm bench at sf_hot, 1.8 V:
  60 deg; 600 ohm gave 75 deg but a 3.2 MHz crossover at 5 mA).
- Symptom: with the nulling resistor, ripple at 5 mA rose from 3.1 to 6.9 mV at sf_hot, VIN 1.8 V,
  and from 2.3 to 7.2 mV at fs_cold, 1.8 V (regulation bench); 150 ohm gave 51 deg and 5.0 mV.
  Cause: above 1/(2π·R·C_c) VE is held through the resistor, not by C_c, so each entering
  slice's charge kick on VE reaches VG.
  Fix: 30 pF of MIM across the resistor, which shorts it above 18 MHz: 58.6 deg and 3.6 mV at
  sf_hot, 1.8 V.

## Offset reference

- Symptom: VR at 0.39 to 0.6 V and fluctuating after start-up, with a correct operating point.
  Cause: the kick overshot the threshold node to the rail, M1 took all the current, the loop
  current collapsed and the kick fired again.
  Fix: a diode at X1 makes M1's current a fixed share.
- Symptom: a 25 fC kick grew into an oscillation.
  Cause: the positive path through MP1 (gain 1.5) had no pole and won above the A pole (phase
  margin −47°).
  Fix: an RC on MP1's gate; the loop now has 69 to 73°.
- Symptom: VR moved 20 mV between VIN 1.1 and 1.8 V.
  Cause: the current ratio is a difference of two ratios, and M2's DIBL and MP1's channel-length
  modulation moved it.
  Fix: L 4 PMOS mirror, L 2 NMOS pair and a cascode on M2; now 2.5 to 3 mV.
- Symptom: at fs, 70 C, VR dropped a further 9 mV.
  Cause: the regular-nfet cascode left M2 only 0.11 V.
  Fix: an lvt cascode, which leaves M2 at least 0.21 V.
- Symptom: enable start-up took 2.02 us at typical, 1.1 V.
  Cause: the enable edge coupled the start-up node to −0.2 V through a long pull-up gate.
  Fix: a small switch on the node with the long pull-up behind it, and a kick on the filtered gate.

- Symptom: with A = 0.05 the reference's start node stayed high and VR moved 11 mV over supply.
  Cause: the cascode gate followed the lower tap down and left M2 in triode.
  Fix: the cascode gate on M2's own gate node.
- Symptom: with the cascode gate at the threshold node, fs_cold settled at a second operating point.
  Cause: positive feedback through the cascode.
  Fix: rejected; the gate stays on M2's gate node.
- Symptom: VAIN 7 mV above 0.05·VIN.
  Cause: the return sink was in triode at the low tap and the follower had a DIBL offset.
  Fix: wider sink and follower devices; the error is below 0.7 mV at typical.
- Symptom: the transient check of the VR follower's margin (the ref_stability break with the
  running pump, scratch decks) read a loop gain of about 0 dB at about 180° at every tone, 1 to
  6 MHz.
  Cause: the decks took the bench's split netlist, which also splits X1 and XA, and joined only
  the XR break again, so the gates of M2, MC2 and M42 floated and the operating point came from
  gmin stepping.
  Fix: every split node is joined by its 0 V source in any deck that uses the split netlist; the
  check then gave 64.6° at sf_hot, VIN 1.8 V.

## Phase generator

- Symptom: every inverter failed with "Expression err: ln".
  Cause: a subcircuit parameter named ln is ngspice's natural logarithm.
  Fix: renamed.
- Symptom: "timestep too small" at a clock breakpoint with `.tran 20p`.
  Cause: ngspice's breakpoint handling at that step.
  Fix: `.tran 50p` in the block benches.
- Symptom: gap 0.89 ns at fast and 3.7 ns at slow with a long-L inverter delay.
  Cause: gate delay spreads four times over the corners.
  Fix: a poly resistor into a MOS gate capacitor, whose value rises with VIN.
- Symptom: three slices in transfer at slow and fs_cold.
  Cause: latency through the inverted outputs and the clock gate.
  Fix: shorter paths and the MOS delay capacitor.
- Symptom: EN falling 5 ns after a counter edge cut PH2 to a 0.6 ns runt and PH1 rose under it.
  Cause: the other phase's delay node had not seen the runt.
  Fix: the enable is now its own break-before-make pair ahead of the output gates.
- Symptom: the counter ran only while P was high.
  Cause: the enable pair's delay node shared a net name with the counter's next-state input.
  Fix: renamed.
- Symptom: edges up to 0.99 ns and down to 0.28 ns.
  Cause: the trip gate's input is the slow RC ramp, so its own edge was slow and load dependent.
  Fix: a regenerating inverter per side.
- Symptom: regulator runs spent most of their time in the phase generator (586 transistors).
  Cause: eight non-overlap slices and eight flip-flops whose clock inverters toggle every cycle.
  Fix: slice k and slice k + 4 share one break-before-make pair per counter bit, two synchroniser
  flip-flops, one latch clock gate: 300 transistors, 40% less CPU time.

## Pass device and window

- Symptom: the window bench reported the gate capacitance at Vsg = 0.
  Cause: after `op` the DC measures were out of scope in the control block.
  Fix: the measures are carried in string variables.
- Symptom: after the pass device went from 1300 to 1040 um, `make window` chose A = 0.075 while
  the reference still made A = 0.05.
  Cause: the smaller device needs more Vsg at fast light load, which relaxes the light-load bound
  at VIN 1.1 V; the reference had not been re-derived.
  Fix: VR 0.135 V and a divider ratio of 0.106 (A plus the pump's loss); the window was rerun.
- Symptom: the window rule picked A = 0, which removes the offset.
  Cause: in this kit the lvt pass device at fast, 70 C carries 0.5 mA at Vsg 0.108 V, so turning it
  down at light load binds, and a positive A tightens that case at VIN 1.1 V.
  Fix: see the choice of A in design.md.

## Held pump and entry kicks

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

## Drawn core

- Symptom: the first `signoff extract signoff/ldo_core.toml ldo_core` failed: ports VIN, VOUT and VSS
  shorted, on the substrate's net.
  Cause: the pass device was placed below the lowest row of buckets, not below the ring of dummy
  units under it, so its VIN and VOUT metal3 straps ran under the dummy plates, which are tied to VSS.
  Fix: the pass device sits 6 um below the dummy row.
- Symptom: DRC failed on the first clean LVS: 23 capm.2b_a in the kit's KLayout deck (MIM bottom
  plate to other metal3, 1.2 um) and 206 capm.11 in Magic's rules (capm to unrelated metal3, 1.34 um).
  Cause: the middle channel's first metal3 track was 1.0 um from the plates of row 1, and the
  bootstrap capacitor's top-plate pad 0.82 um from its own bottom plate.
  Fix: 1.6 um between the channel and the plates on both sides; the pad 1.47 um from the plate.
- Symptom: the pump bench printed no p-well or oxide figure on the extracted core ("RHS
  v(xp.xs0.ct) invalid").
  Cause: the bench built its probe names in a while loop, so they could not be mapped onto the
  extracted core's flat names (xs0_ct); the window bench read Vt from a device inside the core,
  and extracted devices are renumbered.
  Fix: the pump bench writes the eight slices' probes out; the window bench reads Vt from one
  finger of the pass device placed in the bench at the same bias.
- Symptom: with the wire-load estimates removed, the pump bench on the schematic of ldo_core
  gave an oxide figure of 1.817 V at typical, VIN 1.8 V (limit 1.8 V) and g_sc 0.92 uS, where the
  schematic with the estimates (commit cfde985) gave 1.674 V and 5.07 uS
  (`signoff sim signoff/ldo.toml pump --corner typical --at vdd=1.8`, with --schematic on the new
  cell). On the extracted core the same run gives 1.549 V and 11.4 uS.
  Cause: not yet shown by a run; the bootstrap nodes lost their estimated loads (Cw_t 8 fF,
  Cw_g 3 fF, Cw_bt 3 fF) and extraction gives them 11 to 15 fF.
  Fix: none in the schematic; the sign-off configurations simulate the extracted core.
- Symptom: core_accuracy missed at fast, 0.5 mA, VIN 1.8 V on the extracted core: 138.4 mV
  (VOUT 0.869 to 0.938 V); the other 11 points of the row gave 7.1 to 22.7 mV
  (`signoff run signoff/ldo_core.toml`, commit 07249bd, extracted ldo_core).
  Cause: not yet shown by a run. The pump bench on the same extracted core gives
  vos_hi_v = -0.069 V at fast and -0.066 V at typical, VIN 1.8 V with VE at 1.70 V (against -0.0004 V
  on the schematic with estimated loads, commit cfde985), and g_sc 12.5 uS against 5.1 uS; so the
  pump loses about 70 mV more at the top of VE than the divider's 0.031*VIN allows for, and VE
  cannot turn the pass device down at light load. Extraction puts 90 fF from each CT to VSS
  (the shield and C's bottom plate over substrate, against 65 fF estimated) and 27 to 30 fF on M
  and BT.
  Cause, from the extracted netlist of the same run: M and BT have 22 to 30 fF each to VSS, and
  each BT has up to 25 fF to a neighbouring slice's CT, where the middle channel's metal3 tracks
  run side by side. Those are charged from the chain at every entry, as the pump's loss above
  describes; the 295 fF from M to CT (B's plate over its shield) and the 151 fF from BT to M
  (Magic counts metal4 over metal3 through the capm) only add to C and B.
  Fix: the reference's divider ratio is A plus the drawn pump's loss, 0.075 + 0.069 = 0.144
  (XRTOP 390.4 um, XRBOT 67.3 um). The pump bench on the extracted core then gives
  vos_hi_v = -3 mV at fast, VIN 1.8 V (`signoff sim signoff/ldo.toml pump --corner fast --at
  vdd=1.8`, working copy of commit 5797d3b, extracted). The layout's long channel routes remain;
  shortening them is the mend at the cause.

## Crossings and window sizing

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
- Symptom: on the extracted core at fs_cold, VIN 1.1 V, VOUT stays at 1.07 V at 0.5 mA (error
  273 to 282 mV, load regulation 61 mV/mA, regulation bench, with the divider at 0.144 and at
  0.106 alike), and the held offset drifts 172 mV there (pm bench); the pump bench delivers
  V_OS = -348 mV at VE 1.0 V, where the law and the divider ask for about -50 mV
  (`signoff sim signoff/ldo.toml pump --corner fs_cold --at vdd=1.1`, circuit of commit b029618,
  extracted).
  Cause: the bootstrapped gates ride too little above the channel. With slice 0's nodes written
  out from the same run, the VE switch's gate starts 0.87 V above CT when the slice enters and
  ends 0.68 V above it, because extraction puts about 30 fF on the bootstrap's T, G and BT nodes
  against the 72 fF capacitor (the schematic's estimates were 14 fF). At VIN 1.1 V and 0 C the
  switch then passes so little in a transfer phase that CT reaches only 0.69 V of VE's 1.0 V,
  and VG stays at 0.65 V.
  Fix: the bootstrap capacitor at 8 x 8 um (128 fF), CB_W = 8.0 in the layout. The drawn core
  stays clean in DRC and LVS, and the pump bench on the extracted core gives V_OS = -48 mV at
  fs_cold, VIN 1.1 V, with oxide 1.62 V and p-well forward bias 0.20 V at fast, VIN 1.8 V; g_sc
  is 10.5 uS. The regulation bench at fs_cold, VIN 1.1 V then gives an error of 13.9 mV and
  1.21 mV/mA (`signoff sim signoff/ldo.toml regulation --at vdd=1.1,1.8`, working copy of commit
  5823586 with the capacitor changed, extracted). An 8.5 um capacitor broke Magic's capm.8 rule
  against the slice's via2.

- Symptom: on the extracted core the ripple at 5 mA is 3.0 to 13.4 mV (8 of 10 points over
  5 mV), settling 2.19 us and the enable overshoot 69 mV at fast, VIN 1.8 V, and every sample of
  accuracy_mismatch_high_vin is 25 to 42 mV (clean-clone CI run on commit b029618, extracted),
  where the schematic met each row.
  Cause: not shown by a run for each row. The pump bench on the extracted core gives a switched
  load of 10.5 to 12.5 uS against 4.6 to 5.0 uS on the schematic, and the extracted netlist has
  the long CT, M and BT routes described above, so each entry moves more charge through VE and VG.
  Fix: the section below (a 128 fF bootstrap, the divider at the drawn loss, the OTA at 1.5
  times its bias; then each slice's buckets in one column, B stacked over C, and a bypass from
  VE to VOUT).

## The extracted core at VIN 1.8 V

Runs in this section are `signoff sim signoff/ldo.toml BENCH --corner ... --at vdd=...` on working
copies of commit 5823586 with the changes named, extracted ldo_core, schematic OTA, reference
and phase generator.

- **Entry kick.** Symptom: the pump bench, which holds VE through 100 ohm, shows VG dipping
  53 mV at each slice entry at fast, VIN 1.8 V, against 21 mV with the schematic ldo_core in
  the same deck. Cause: written out around one entry, both bootstrapped gates rise within
  0.3 ns of each other, so VG lends charge to the slice's chain before VE has lifted it; with
  the extracted netlist edited in a copy, dropping the CT caps to VSS and VIN cut the dip to
  30 mV, dropping those of M and BT to 40 mV, and dropping cross-slice coupling only to 46 mV.
  Fix: the VG side's XMTG at L 1 (was 0.5): the dip is 24 to 27 mV at VIN 1.8 V and 10 to
  13 mV at 1.1 V; the p-well forward bias rises to 0.33 V at sf_hot, VIN 1.8 V, inside its
  0.35 V row. L 1.5 and 2 gave no smaller dip and 0.39 and 0.42 V of forward bias. The VOUT
  ripple at 5 mA moved little (11.3 to 9.7 mV at fast, 8.9 to 7.6 mV at typical, VIN 1.8 V).
- **Light load at the top of VE.** Symptom: at fast, VIN 1.8 V, 0.5 mA, VOUT settles at
  834 mV, 17 mV above its 5 mA value (accuracy 37.9 mV, load regulation 3.9 mV/mA, with the
  128 fF bootstrap). Cause: the drawn pump delivers -15 mV there with VE at 1.70 V (pump
  bench), 10 mV inside the window rule's bound of -25 mV there, so VE sits near its top,
  where the OTA's gain falls (gain_top_db 30.8 dB at fast in the ota_gain bench, with the OTA
  change below). Fix: the
  divider ratio at 0.157 (the drawn loss taken as 0.082·VIN, XRTOP 384.3 um, XRBOT 73.4 um),
  which raises VAIN by 23 mV at VIN 1.8 V and 14 mV at 1.1 V (from the ratio); the regulation bench gives 828 mV at
  0.5 mA, 2.7 mV/mA. By the window rule with k = 0.082 the heavy-load bound at slow,
  VIN 1.1 V keeps 0.13 V (0.15 V with k = 0.069; Vsg figures of the schematic table in
  doc/design.md).
- **VOUT high at VIN 1.8 V at every corner.** Symptom: VOUT sits 11 to 19 mV above 0.8 V at
  5 mA at every corner at VIN 1.8 V, and 3 to 6 mV at 1.1 V. Cause: the extracted pump's
  switched load of about 10.5 uS draws g_sc·(VE − VR), up to 16 uA, from the OTA's output;
  at an OTA transconductance of about 1.2 mS (1.77 mS after the change below, ota_gain bench,
  typical) that is a 13 mV input error, and it scales with VE. Fix: the OTA's bias at 1.5 times its current (XRB 50.7 um, XRP and XRCL scaled with it,
  so the cascode headroom and the clamp level stay): the accuracy at VIN 1.8 V is 20.4 mV at
  fast, 17.7 mV at fs_cold and 14.1 mV at typical, load regulation at most 1.6 mV/mA, the
  loaded gain 48.4 dB at slow (was 46.1 dB), and pm_light 49.6° at sf_hot, VIN 1.8 V (was
  57.4°).
- **Ripple at VIN 1.8 V.** Symptom: 7 to 10 mV at 5 mA at VIN 1.8 V, where VIN 1.1 V gives
  2.3 to 2.9 mV; settling at fast, VIN 1.8 V reads 2.17 us because the ripple itself leaves the
  5 mV band. Cause, from VOUT, VG, VE and VR written out over the 6.2 to 7.0 us window at
  typical, VIN 1.8 V (a copy of the regulation deck of the run with the divider change and the
  first OTA bias): VOUT's 7.6 mV peak to peak holds a 40 MHz tone
  (the entries) and a 5 MHz tone with its harmonics of about the same size. 5 MHz is one slice's
  period, so the slices do not deliver the same offset: the common-centroid array gives slices
  0 and 7 routes of about 430 um across the middle channel and slices 3 and 4 about 60 um, and
  their parasitics differ by 8 fF on BT and 13 fF on CT. VR carries 9 mV peak to peak from the
  buckets' return charge. Fix, in three steps, each shown with `signoff sim signoff/ldo.toml
  regulation --corner C --at vdd=1.8` on working copies of commit 209aed5 (extracted core):
  - Each slice's four units in one column of the array (C in rows 0 and 3, B in rows 1 and 2),
    so every slice has the same routes and no route crosses the array: the chain's capacitance
    to fixed nets is 147 fF in every slice (165 to 195 fF before), the switched load 8.4 to
    8.9 uS (pump bench, every corner). Ripple 4.66 mV at fast, 4.97 mV at typical. With the
    shorter routes BT held less charge, and the VG-side XMTG at L 1 let B's top float further
    above VG after the pump bench's VE step: p-well forward bias 0.36 V at fast and 0.37 V at
    sf_hot, VIN 1.8 V (row 0.35 V). At L 0.7 the entry dip of VG is the same (21.8 mV against
    21.7 mV at fast) and the forward bias 0.20 and 0.24 V; L 0.5 gave 35.7 mV of dip. With L 0.7
    the ripple was 3.79 to 5.17 mV over the five corners, 5.17 mV at sf_hot.
  - B (cap_mim_m3_2, metal4 to metal5) drawn over C (cap_mim_m3_1) on the shared plate M, so
    M and BT face no fixed net and the metal2 shield under B is gone: 107 fF to fixed nets a
    slice (53 fF on CT, 22 on M, 32 on BT), switched load 6.8 to 7.2 uS, entry dip 19.0 mV at
    fast; ripple 3.68 to 4.66 mV, worst at sf_hot. Written out over one pump cycle (fast, VIN
    1.8 V, the column array): VE dips 10 mV at each entry and recovers in about 10 ns, and VG
    follows it; the entering chain's charge reaches VE through the OTA's Miller network, where
    the 300 ohm nulling resistor sits in series with C_c, so each kick's area on VE is about
    its charge times that resistor.
  - 11.8 pF from VE to VOUT in the core (four stacks), which takes the entry charge from VOUT's
    200 pF: 3.56 mV at fast and 4.27 mV at sf_hot, pm_light 48.6 deg at sf_hot, VIN 1.8 V (the
    pm bench). On the column array, copies of the regulation deck at sf_hot gave 4.84 mV with
    5 pF and 4.54 mV with 9.8 pF against 5.17 mV, and copies of the pm deck 48.8 deg with 9.8 pF
    against 49.8 deg.
  The figures of every corner are in the README's table, from the clean-clone CI run on 727cbe5.

- **A starved DC state of the OTA's bias.** Symptom: at fs, 70 C, res and cap high, VIN 1.1 V
  the ota_gain bench printed 33.1 dB, gm 0.19 mS and 17 uA with the OTA at 1.5 times its bias
  (42.7 dB and 55 uA before). Cause: the bench's DC solve landed in a second state of the
  self-biased loop: vbn 0.49 V, vbp 0.09 V and vbpc 0.97 V, so the bias cascodes XMB3C and
  XMB4C are nearly off and starve the mirror, while vbn is high enough for XMSN to hold the
  start-up off. With XRP back at 185 um the solve lands there too. In transient the start-up
  takes the OTA out of it: ota_startup gives 88.9 uA after the enable edge and after the supply
  ramp at the same point, and the steady bench regulates within 17.9 mV at 0.5 mA. Fix: the
  gain bench sets a nodeset on each OTA's vbn at 0.56 V; it then gives 89.4 uA and 45.9 dB
  there, and the same figures as before at the locked corners. The start-up's release
  threshold is still set by vbn alone; a start-up that also watches the cascode bias would
  rule the state out, and is not built.
- **The starved state stays without the nodeset; the loaded gain hot at VIN 1.1 V.** Symptom:
  at fs, 70 C, res and cap high, VIN 1.1 V the ota_gain bench without its nodeset still solved
  to vbn 0.494 V, vbp 0.093 V, 17.1 uA and 33.1 dB, and with it the loaded gain was 45.9 dB
  against the 46 dB row (ota_loaded_gain_hot_low_vin). Cause: device currents there (copy of
  the bench deck): the lvt disable pull-ups at L 0.35 and Vgs = 0 leaked. XMOFFC put 0.19 uA
  into vbpc, whose branch carries 1.2 uA, and XMOFFP 0.16 uA into vbp; they lift the cascode
  gate toward cut-off and cut the bias by 17% (89 against 107 uA, gm 1.20 against 1.45 mS).
  XMPULL (2/0.35) leaked 0.40 uA into OUT with 0.43 uS, a seventh of the OTA's output
  conductance. With vbn forced and swept (hand runs: the loop's excess current into vbn), the
  bias loop had three equilibria there, at fs, 100 C, VIN 1.1 V and at fs, 70 C, VIN 1.0 V,
  and one at every locked corner; the starved one keeps vbn high enough for XMSN to hold the
  start-up off. Fix: XMOFFP, XMOFFC, XMOFFM, XMOFFO at L 1 and XMPULL at 4/1, and a start-up
  device XMSV (2/2, gate on vbp) that lifts the start node when vbp falls far below its running
  level (0.09 V starved against 0.79 V running at fs, 70 C); running, it passes 0.3 to 0.45 uA
  against XMSN's four units. Each alone leaves one equilibrium at those three points;
  together, one at all of them and at every locked corner. The bench's nodeset is gone:
  47.5 dB at that point, 49.3 dB at fast there, and no lower gain or gm at any locked corner
  (signoff sim of ota_gain, working copy of commit 209aed5, schematic OTA).
- **The window bench stalls on the extracted core.** Symptom: `signoff sim signoff/ldo.toml window
  --corner typical` (working copy of commit 5823586 with the divider at 0.157) was still in
  dynamic gmin stepping after 19 minutes, and was stopped. Cause: not shown by a run; the bench's
  operating point carries the whole extracted core. Fix: none yet. No row uses the bench, but
  `make window` (scripts/window.py) therefore does not run on the extracted core; the window
  table in doc/design.md is from the schematic.
- **Enable overshoot at VIN 1.8 V.** Symptom: VOUT rises to 0.936 V after the enable edge at
  fast, VIN 1.8 V, 0.5 mA (enable_overshoot 136.8 mV; 69.3 mV with the OTA at its first bias,
  CI run on b029618). Cause, from VOUT, VG, VE, VR and VAIN written out over the first 2.5 us (a
  copy of the regulation deck at fast, VIN 1.8 V, with the OTA at 1.5 times its bias, extracted
  core): the reference's VAIN rises more slowly than VR (0.11 V against 0.21 V at 0.5 us, 0.25 V
  and 0.15 V when settled), so the pump's offset VAIN − VR stays tens of mV below zero for
  the first microsecond. VE is at its top (1.86 V at 0.5 us, lifted above VIN through C_c as
  VOUT rises), yet VG stays at 1.65 V, below
  the 1.68 V that turns the pass device down to 0.5 mA, and VOUT climbs until VAIN catches up
  at about 1.3 us. The OTA at its higher bias brings VOUT up sooner, before the reference has
  settled. Fix: the next entry.
- **Enable overshoot at VIN 1.8 V, mended.** Symptom: the entry above (136.8 mV at fast, VIN
  1.8 V, 0.5 mA). Cause, from VOUT, VG, VE, VR and VAIN written out over the first 2.5 us of a
  copy of the regulation deck (fast, VIN 1.8 V, extracted core): the OTA, enabled with EN at
  0.1 us, brought VOUT to 0.8 V by 0.42 us, while the reference was still starting. VAIN sourced
  up to 21 uA into the buckets' first charge through its follower and reached only 0.11 V at
  0.5 us (0.25 V settled), and VR overshot to 0.22 V at 0.55 us (0.15 V settled) as the
  threshold loop settled from its kick; VAIN − VR stayed below zero until 0.75 us, and VG sat
  at 1.65 V with VE at its top. With the OTA alone held until 1.3 us (an ideal source in that
  copy, for the diagnosis only) VOUT still rose to 0.44 V, because VG = VE + VAIN − VR less the
  loss stayed below the light-load gate voltage with VE at VIN; with the OTA and the pass gate
  both held until 0.9 us the overshoot was gone (20.4 mV, VOUT's settled peak).
  Fix: the reference has an output RDY, raised by a copy of its mirror current charging
  0.24 pF to an inverter's trip (0.43 us after EN at fast, VIN 1.8 V; 0.92 us at slow, VIN
  1.1 V, reference alone); RDY, not EN, enables the OTA and holds the pass gate off, while EN
  still runs the pump, which charges its buckets meanwhile. VR and VAIN are unchanged (ref_startup
  deck, every locked corner at VIN 1.1 and 1.8 V, within 0.1 uV). The figure at fast, VIN 1.8 V
  has a floor: VOUT's settled light-load peak there is 820 mV (accuracy 20.4 mV), so the row's
  24 mV leaves 3.6 mV for any transient. `signoff sim signoff/ldo.toml regulation --corner fast
  --at vdd=1.8` (working copy of commit 209aed5, extracted core) now gives 20.39 mV, the settled
  peak, with accuracy, load regulation, ripple and settling within 0.01 mV, 0.005 mV/mA and 1 ns of
  before; a copy of the typical, VIN 1.8 V deck gives 13.98 mV, also its settled peak. Start-up at
  slow, 0 C, VIN 1.1 V, 5 mA is 3.38 us (startup bench; 2.48 us in the README's whole run).
- **The ready timer against the start-up at VIN 1.1 V.** Symptom: on the whole `signoff run
  signoff/ldo.toml` of commit d10e47f the accuracy row read 35.1 mV at slow, VIN 1.1 V: VOUT was
  765 mV when the regulation bench's first window opened at 3.2 us (0.5 mA), and reached 0.8 V
  at about 3.4 us; start-up at slow, 0 C, VIN 1.1 V, 5 mA read 3.58 us. Cause: RDY came 0.92 us
  after EN there, and the OTA then slews VE through C_c and the 11.8 pF bypass for about
  2.3 us. Fix: the timer's capacitor at 0.12 pF (was 0.24 pF). Copies of the regulation deck of
  that run with the capacitor changed: at 0.06 pF the enable overshoot at fast, VIN 1.8 V was
  27.2 mV (row 24 mV); at 0.12 pF 19.5 mV there, and VOUT at slow, VIN 1.1 V was 802 mV at
  3.2 us; at 0.16 pF 798 mV. RDY now comes 0.20 us after EN at fast, VIN 1.8 V and 0.63 us at
  slow, VIN 1.1 V (ref_startup deck, reference alone). The row figures are in the README (CI run on 727cbe5).

## The buckets in cap_mim_m3_1, and the offset at the low end

- **B in a device the specification does not name.** Symptom: on commit a67b418 each B unit and
  half of the VE to VOUT bypass were cap_mim_m3_2 (metal4 to metal5), stacked over C's
  cap_mim_m3_1 units, and metal5 covered the whole array, where a chip's power grid usually runs
  over a macro. Cause: the stack was chosen because it kept M and BT off fixed nets. Fix: every
  bucket and bypass unit is cap_mim_m3_1, side by side, with slice k's four units in column k
  (C, B, B, C). The plates are turned for the least loss: every top plate on M, C's bottom plate
  on CT, B's bottom plate on BT over a metal2 shield tied to CT. Before and after (extracted
  netlists of commits a67b418 and 56f64dd; pump bench with ideal VR and VAIN through 2 kohm and
  the divider at 0.157, fast, VIN 1.8 V, VE 1.7 V):

  | | stacked (a67b418) | side by side (56f64dd) |
  |---|---|---|
  | chain to fixed nets, a slice | 107 fF: CT 53, M 22, BT 32 | 133 fF: CT 87.7, M 18.1, BT 27.0 |
  | loss at VE 1.7 V | 120.6 mV | 56 mV (with the VG bootstrap on CT, next entry) |
  | delivered offset, same bench | +27.0 mV | +91.5 mV |
  | g_sc | 6.8 to 7.5 uS | 8.7 to 9.2 uS |
  | entry kick on VG, VIN 1.8 V | 19 mV (fast) | 11.5 to 13.6 mV (every corner) |

  The shield puts B's plate capacitance on CT, which VE drives, so the switched load rose and
  the loss did not. The divider then followed the smaller loss (ratio 0.129, the entry below).
  Ripple at 5 mA, VIN 1.8 V: 4.39 mV at sf_hot before (clean-clone CI run on commit 727cbe5)
  and 3.74 mV after; 3.56 mV at fast before (copy of the regulation deck on the stacked core,
  entry above) and 3.61 mV after (whole `signoff run signoff/ldo.toml` on commit 56f64dd).
- **The offset buys nothing at the low end.** Symptom: at slow, 0 C, 5 mA the regulator with
  the pump held 24 mV down to about the same VIN as the same OTA and pass device without it
  (0.94 V: 19.6 mV against 15.0 mV; review run on commit a67b418, extracted core). Cause, from a
  copy of the steady deck with VE saved and copies of the pump bench with VE held at the value
  found (commit a67b418, extracted core): at heavy load VE sits at 0.162 V (VIN 0.94 V) and
  0.362 V (VIN 1.1 V), where the pump delivered −0.8 and +15.3 mV against the law's −64.5 and
  −52.5 mV. The divider's k·VIN (0.082·VIN, 77 and 90 mV) made up for a loss that exists only
  at VE's top: the loss was 13 and 22 mV there, against 121 mV at fast, VIN 1.8 V, VE 1.7 V. The
  charge was lost, at that top point, by the VG switch's bootstrap nodes (31 mV given back when
  their capacitance to fixed nets was removed in a copy of the extracted netlist), BT (28 mV), M
  (12 mV) and the junctions on those nodes (4 mV); moving the VG switch's bootstrap reference
  from BT to CT gave back 61 mV, with the worst gate-to-BT voltage 1.69 V (fs_cold, 1.8 V).
  Fix: the plates above, the VG switch bootstrapped from CT, and k = 0.054 (divider ratio
  0.129), which keeps the offset at VE's top where the light-load rows had it and lowers it by
  28 mV at VE's bottom. The law at heavy load is still not reached at A = 0.075: doc/design.md,
  the offset at the low end.
- **Overshoot after a short disable of the running regulator.** Symptom: with EN low for 50 ns
  at 0.5 mA and high again (benches/reenable.sp, `signoff sim signoff/ldo.toml reenable` at every
  corner and both VIN ends on the working tree of commit 7094830, extracted core), VOUT rises
  16.6 to 70.4 mV above 0.8 V; six of the ten points miss the 24 mV of the row
  reenable_overshoot, the worst at fast, VIN 1.8 V (70.4 mV, 0.23 us after the edge), the least
  at slow, 1.1 V (16.6 mV). The first enable from cold overshoots 16.7 mV at fast, 1.8 V
  (enable_overshoot). In a cold-start variant of the deck (first enable at 0, disable at 3.4 us,
  fast, VIN 1.8 V, blocks of commit b0572a8, extracted core) the width of the disable gave:

  | disable | 50 ns | 100 ns | 200 ns | 300 ns | 500 ns | 1 us |
  |---|---|---|---|---|---|---|
  | 0.5 mA | 70.4 mV | 69.4 mV | 51.5 mV | 35.6 mV | 28.3 mV | 17.4 mV |
  | 5 mA | 42.3 mV | 27.6 mV | 18.5 mV | 13.1 mV | 9.3 mV | 9.1 mV |

  Cause, from VOUT, VE, VG, VR, VAIN, RDY and the OTA's vbn, pdrive and folding nodes written out
  in copies of that cold-start deck (fast, VIN 1.8 V, 0.5 mA, 50 ns), in three parts. A disable
  resets the reference, the buckets and the ready timer within 50 ns, but VOUT keeps its charge
  (0.64 V at the re-enable and RDY), so VOUT reaches 0.8 V within 0.1 us of RDY instead of
  0.4 us from cold. (1) RDY also started the OTA's bias; the start-up kick drove vbn to 0.73 V
  (0.56 V running), and with VOUT 0.15 V below VREF the tail's overcurrent turned the output's
  pull-down fully on: VE fell 0.3 V in 20 ns and VOUT jumped from 0.57 to 0.87 V in 40 ns.
  (2) While disabled, VE fell with VOUT through C_c, because XMPULL (W 4) conducts little with
  VE 0.17 V below VIN; the pass gate was then released onto a low VE. At 5 mA VE fell to 0.78 V
  and the running pump carried it to VG (1.20 V) against XMOFF before RDY. (3) CF, MP1's 200 ns
  filter capacitor, still held its charge after 50 ns (PF 1.47 V against 1.8 V from cold), so
  the threshold loop restarted hotter: VR peaked 137 mV above its final value against 57 mV
  from cold, and RDY came 131 ns after the edge against 179 ns (reference alone with 6 pF loads,
  a copy of the ref_startup deck, fast, VIN 1.8 V). With VAIN − VR near zero and VE at its top,
  VOUT stayed at 0.858 V for 0.3 us until VR came down.
  Fix, in seven attempts recorded on copies of the cold-start deck (fast, VIN 1.8 V, 0.5 mA,
  50 ns, blocks of commit b0572a8 changed as listed, extracted core):

  | attempt | change | re-enable overshoot |
  |---|---|---|
  | 1 | VR and VAIN decaps not pulled to VSS while disabled | 70.3 mV: VR peaked at 0.255 V on its restart |
  | 2 | XMPULL W 40 | 52.7 mV (5 mA: 9.5 mV): VE held at 1.76 V, the bias kick remained |
  | 3 | and the OTA's bias from EN, its output released by RDY (new pin) | 43.7 mV: VR's restart peak remained |
  | 4 | and XMOFFPF empties CF while disabled | 21.7 mV, within 2.3 mV of the row |
  | 5 | and CT 0.18 pF (was 0.12 pF) | 11.5 mV, but at the disable XMPULL lifted VE and, through C_c, VOUT by 42 mV (slow, VIN 1.8 V) |
  | 6 | XMPULL W 12 | 12.7 mV, but 24.3 mV at fast, VIN 1.1 V, where VE sits 0.16 V below VIN and XMOFFD (W 0.5) let the bias kick lift pdrive to 0.8 V before RDY |
  | 7 | XMOFFD W 2, XMPULL W 12, then W 16 | at fast, VIN 1.1 V 15.3 mV, then 6.2 mV; at fast, VIN 1.8 V 11.7 mV with W 16 |

  Kept: attempt 1 undone; in `ota`, EN runs the bias and the new RDY pin releases the output
  (XMOFFD, W 2, on RDYB; XMPULL, W 16, L 1, on RDY); in `offset_ref`, XMOFFPF (0.5/1 lvt) and CT
  at 0.18 pF. On the commit that lands them (extracted core): `signoff sim signoff/ldo.toml
  reenable` gives 3.7 to 12.2 mV at every corner and both ends of VIN, the worst at fs_cold,
  1.8 V; copies of the landed deck at fast, VIN 1.8 V with 50, 200, 500 ns and 1 us off give
  11.6 to 11.8 mV at 0.5 mA and 9.5 to 9.6 mV at 5 mA, the settled ripple's top (VOUT sits at
  0.811 V before the disable). `signoff sim signoff/ldo.toml regulation startup iq`: every row
  met as before, enable overshoot 12.1 mV at fast, VIN 1.8 V (16.7 mV before), accuracy
  12.1 mV at worst (fs_cold, 1.8 V), start-up 3.26 us at slow, 0 C, VIN 1.1 V, 5 mA (3.21 us
  before), quiescent current 143.5 uA; ripple_stretch, the 2 mV goal, still missed at 1.8 V.
  The ota_startup_open fault is still caught (8 of 10 runs give no start time).
  The price, two excursions that no row bounds. First, XMPULL lifts VE, and through C_c VOUT,
  in the first 10 ns of a disable while the pass device is already off: 22.2 mV above 0.8 V at
  fast, VIN 1.8 V, 0.5 mA (off_peak_mv, printed by the bench), against 16.4 mV before. Second,
  the pass gate stays off until RDY, which the larger CT delays, so the load drains VOUT for
  longer: after 50 ns off at 0.5 mA VOUT falls to 0.38 V at fast, 1.8 V (undershoot_mv 431),
  to 0.26 V after 200 ns, and to below 0.04 V after 500 ns, 1 us or at 5 mA (the copies above);
  in the bench's run at every corner undershoot_mv reaches 814. A disable of the regulator is a
  restart of its output, however short.

## The model

- **A linear model read 43% low at fast.** Symptom: the first model took the OTA's small-signal
  gain A = gm/(g_out + g_sc) at five VE points between the two loads and integrated dVE/A. It
  gave 0.377 mV/mA at fast, VIN 1.8 V against the transistors' 0.666 (43%), and was within 3 to
  14% at the other four corners (`signoff sim signoff/ldo.toml model`, working copy, extracted
  core). Cause: a copy of the model's regulator deck with the OTA's output current sensed
  (fast, VIN 1.8 V) gave 15.39 uA at 0.5 mA and 13.13 uA at 5 mA, equal within 0.1 uA to the
  pump deck's mean current at the same VE, so the pump was modelled right. The OTA's input in
  the loop was 10.75 and 7.79 mV, while gm and the current at zero input predicted 9.33 and
  7.28 mV: the OTA's transconductance falls by 12% across the 11 mV it needs at the light load.
  A DC sweep of the OTA's input with its output held at each VE met the sensed currents at
  10.75 and 7.74 mV. Fix: the model balances the OTA's swept DC transfer against the pump's mean
  current at each load's VE; the small-signal gain stays for the spread and the noise.
- **An open-loop block run of the OTA into the pump did not stand for the loop.** Symptom: with
  the loop opened at VFB and the input ramped, VE lagged by about 1 us, and with the input held
  at the loop's 10.76 mV VE settled at 1.41 V, not 1.63 V. Cause: on a held VOUT, C_c (100 pF)
  and the 11.8 pF bypass load VE, a pole of about 1 us; with C_c tied to the OTA's output
  instead, VE carried 12.6 pF where the loop gives it C_c against VOUT's 200 pF, and the larger
  entry kicks took 3 to 4.5 uA more from VE and about 20 mV of offset. Fix: none kept; the model uses the
  OTA and the pump separately, with VE held stiff through 100 ohm, which the loop resembles at
  the pump's rate.
- **A pump deck with one phase undriven.** Symptom: the model's pump deck needed a transient
  start (singular matrix at VG) and delivered 3 mV of offset at fast, VIN 1.8 V, VE 1.67 V,
  against 49 mV before. Cause: a copy of the phase sources had lost PH1_7's 200 ohm driver, so
  slice 7 never sampled. Fix: the sources restored; the model bench now refuses any run whose
  operating point fails or that starts from a transient.
- **A line deck that held EN while VIN stepped.** Symptom: from VIN 1.2 to 1.8 V the first
  line deck read 20.3 mV/V, and VOUT settled at 0.8153 V, 8.6 mV above the 0.8067 V that the
  regulation bench gives at VIN 1.8 V (typical, 5 mA). Cause: the OTA is biased from EN, and EN
  stayed at 1.2 V while VIN went to 1.8 V, a state no other bench and no chip with EN at VIN's
  level has. Fix: in benches/line.sp EN steps with VIN and the clock is buffered on the stepped
  VIN; the deck reads 5.9 mV/V there (doc/records/curves.md).
- **A planted fault that stopped the regulator instead of moving the model.** Symptom: the
  first choice of the second circuit fault, the OTA's tail at W 32 (ratio 6.4 for 64), left the
  OTA's largest output current at 5 to 6 uA at fast, VIN 1.8 V, below the 15 uA that the pump
  takes from VE there, so the model's balance had no solution and its bench could only fail
  (DC sweeps of the OTA alone, fast corner, outside CI). Fix: W 120 (ratio 24), at which the OTA
  still meets the pump's current and the model's error at fast reads 32.9 mV against the
  transistors' 33.4 mV (the fault's run at fast, `signoff sim signoff/ldo.toml model` in a
  patched copy).

- **The pass device's first 20 um fingers broke DRC.** Symptom: with PASS_NF 52 and PASS_W 20
  (208 and 5 before), `signoff run signoff/ldo_core.toml --only drc,lvs` passed LVS and failed
  five DRC rules: via1 enclosure by metal1 and metal2 at the ends of the VIN and VOUT stripes
  (m2.5, via.5a) and metal3 spacing of about 0.39 um between the VIN strap and the VG riser's
  via (m3.3cd, met3.3d). Cause: each stripe's via1 filled its metal from end to end, leaving the
  enclosure at the stripe's ends to where Magic put the cuts; the 5 um stripes passed with the
  same drawing, the 20 um ones did not. The VIN strap, now 9.3 um tall, counts as wide metal3,
  which needs 0.4 um. Fix: the via1 of every stripe and of the n-well strap stops 0.1 um
  inside its metal, and the VIN strap ends 0.6 um (0.5 before) below the pass device's top.
