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
