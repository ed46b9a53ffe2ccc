# cueshift-ldo design notes

cueshift-ldo regulates 0.8 V for a SKY130 digital core rail at 0.5 to 5 mA from VIN 1.1 to 1.8 V,
0 to 70 C. The error amplifier (`ota`, a self-biased recycling current-mirror OTA) drives VE. The offset pump (subcircuits `pump_slice` and `pump_bsw` in `ldo_core`) carries VE to the
pass gate VG through series buckets that hold −VR and +VAIN, so VG = VE + VAIN − VR less the
pump's loss. VR = 1.8·A and VAIN = (A + k)·VIN, where k·VIN stands for the pump's loss at the
top of VE's range (k = 0.054 on the drawn core), so the delivered offset is
V_OS ≈ A·(VIN − 1.8 V) + k·VIN − 0.035·(VE − VR), not the specification's A·(VIN − 1.8 V);
its figures are in the pump's loss and the offset at the low end below. The offset
reference (`offset_ref`) makes VR from an nfet_01v8 threshold and VAIN from a poly divider. The phase generator (`phase_gen`)
turns the 40 MHz clock into eight sample/transfer phase pairs. The pass device (XMP in `ldo_core`) is a
pfet_01v8_lvt at L = 0.35 um. The technique follows "A Smart-Offset Analog LDO with 0.3V Minimum
Input Voltage and 99.1% Current Efficiency" (section III).

## Blocks and ports

| block | ports | file |
|---|---|---|
| ota | VIN VSS EN RDY INP INN OUT CC | ip/ota.spice |
| offset_ref | VIN VSS EN VR VAIN RDY | ip/offset_ref.spice |
| ldo_core (offset pump and pass device, drawn) | VIN VSS EN VE VG VR VAIN VOUT PH1_0..7 PH2_0..7 | ip/ldo_core.spice, layout/ldo_core.tcl |
| phase_gen | VIN VSS CLK EN HOLD PH1_0..7 PH2_0..7 | ip/phase_gen.spice |
| ldo (top) | VIN VSS VREF VFB VOUT EN CLK HOLD | ip/ldo.spice |

The OTA's non-inverting input is VFB, so a rising VOUT lifts VE and VG and turns the pass device
down. CC is tied to VOUT inside `ldo`, so the Miller capacitor spans pump and pass device.

Start-up order: EN starts the reference, the phase generator and the OTA's bias, so the pump
samples VR and VAIN into its buckets at once and the OTA's bias has settled before it is needed.
The reference's RDY, which a copy of its mirror current raises once the threshold loop runs
(0.29 us after EN at fast, VIN 1.8 V; 0.74 us at slow, VIN 1.1 V; the reference alone with CT
at 0.18 pF, in a copy of the ref_startup deck), releases the OTA's output, which the OTA holds at VIN until then, and the
pass gate (the RDY pin of `ota` and the EN pin of `ldo_core`). RDY is a timer, not a level check:
it holds VOUT back while the reference starts, and its capacitor (0.18 pF) is a compromise
between the overshoot at fast, VIN 1.8 V and the start-up at slow, VIN 1.1 V; doc/failures.md
has both. With the mend of the enable path (`signoff sim signoff/ldo.toml regulation startup
iq` on the commit that lands it, every point of the rows, extracted core) the enable overshoot
is 12.1 mV at fast, VIN 1.8 V (row 24 mV), the accuracy at slow, VIN 1.1 V, whose first window
opens at 3.2 us, 3.7 mV, and the start-up at slow, 0 C, VIN 1.1 V, 5 mA 3.26 us.

Re-enable: a disable resets the reference (VR, VAIN and their decaps are pulled to VSS, CT and
MP1's filter capacitor CF are emptied), the buckets (every slice samples while EN is low) and the
OTA's bias, but not VOUT, which the load alone discharges: at 0.5 mA its 200 pF lose about 0.2 V
in the first 100 ns. Before the mend, VOUT therefore reached 0.8 V soon after RDY, while VR was
still at the peak of its restart, and overshot. Four things now keep that from overshooting: the OTA's bias runs
from EN, so no start-up transient of the bias reaches its output at RDY; its output pull-up
(XMPULL, W 16) keeps VE near VIN while VOUT falls through C_c, so the pass gate is not released
onto a low VE; CF is emptied while disabled, so the threshold loop restarts as from cold; and the
0.18 pF timer lets VR pass its peak before VOUT arrives. The reenable bench starts the running
regulator from a DC solution and disables it for 50 ns at 0.5 mA, before the mend the worst of
50 ns to 1 us at 0.5 and 5 mA: the row reenable_overshoot gives 3.7 to 12.2 mV at every corner
and both ends of VIN (`signoff sim signoff/ldo.toml reenable`, extracted core), against 16.6 to
70.4 mV before the mend, and every width from 50 ns to 1 us now peaks at the settled ripple's top
(doc/failures.md has the runs). The pull-up trades one excursion against another: a stronger
one lifts VE, and through C_c VOUT, in the first 10 ns of a disable, while the pass device is
already off; the bench prints that peak (off_peak_mv, no row), 22.2 mV above 0.8 V at fast,
VIN 1.8 V, against 16.4 mV before the mend. And since the pass gate stays off until RDY, a
disable of any width is a restart of the output: after 50 ns off at 0.5 mA VOUT falls to 0.38 V
at fast, VIN 1.8 V, and near VSS at most corners, before it comes back to 0.8 V with no peak above the settled
ripple's top.

## Offset pump

Each of the eight slices has two 3 pF cap_mim_m3_1 buckets. While sampling (PH1), C holds VR
and B holds VAIN, both against a shared node M at VSS. In transfer (PH2) two bootstrapped
switches connect C's outer plate CT to VE and B's outer plate BT to VG, so the chain VE, C, M,
B, VG gives VG = VE − VR + VAIN.

We share the node M between the two buckets. The plan had a third transfer switch between the
two inner plates; with one node the path needs one switch fewer per slice and M never needs a
p-well of its own. M is grounded by its own sample switch.

The transfer switches are nfet_01v8 in deep n-well. Each switch's p-well sits on its bucket
side (CT or BT), which is the lower node while the slice samples (VR, VAIN), so no junction
forward-biases when VE or VG is high. The bootstrap capacitor (128 fF MIM, four times the
30 fF that its nodes carry as drawn) is charged to VIN while the slice samples. In transfer it
is placed between the slice's CT and the gate, for both switches, so the gates ride about
0.85·VIN above CT and every oxide stays within VIN. VE drives CT, so the charge that lifts the
bootstrap nodes at each entry comes from VE; the VG switch's bootstrap first sat on BT and took
that charge out of B (below).

Four slices are in transfer at any time, one leaves and one enters every 25 ns. Each entering
slice recharges its parasitics from VE, which loads the OTA as a switched conductance g_sc
(8.7 to 9.2 uS on the drawn core, pump bench, every corner at VIN 1.1 and 1.8 V, commit 56f64dd).

### The pump's loss

VG carries only capacitance, so in steady state every charge that an entering slice lends to a
fixed net from M, from BT or from the VG switch's bootstrap comes out of B, and the pump
delivers less offset than VAIN − VR. Charge lent to CT comes from VE and costs only g_sc. With
C = B, Cp_M and Cp_BT the parasitics of M and BT to fixed nets and Q_boot the bootstrap's draw,

    δ ≈ [Cp_M·(VE − VR) + 2·(Cp_BT·(VG − VAIN) + Q_boot)] / C_B

which grows with VE and is about zero at VE's bottom. Capacitance from M or BT to CT is harmless,
because it sits across the chain: M to CT is in parallel with C, and BT to CT holds VAIN − VR in
both phases.

The drawn core is laid out for the least loss:

- Every top plate (metal4) is on M, so M faces no fixed net; C's bottom plate is CT, which VE
  drives; B's bottom plate is BT, over a metal2 shield tied to CT. Extraction gives 18.1 fF from
  M and 27.0 fF from BT to fixed nets in every slice, and 87.7 fF from CT (commit 56f64dd).
- The VG switch's bootstrap reference is CT, not BT. On the previous core (commit a67b418) its
  island lost 31 mV of offset at fast, VIN 1.8 V, VE 1.7 V, more than M (12 mV) or BT (28 mV),
  and moving it to CT gave back 61 mV there (doc/failures.md).

The loss is now 0.033 to 0.036 times VE − VR at every corner: 30 to 33 mV at VIN 1.1 V with VE
at 1.0 V, 51 to 56 mV at VIN 1.8 V with VE at 1.7 V, and about zero with VE at 0.2 V (pump bench
with ideal VR and VAIN through 2 kohm, a working copy of commit 56f64dd before its divider and
bench changes, extracted). It is half that of
the stacked core, whose buckets were partly cap_mim_m3_2.

The reference's divider adds k·VIN to VAIN, k = 0.054 (ratio 0.129, XRTOP 397.1 um, XRBOT
60.6 um in offset_ref, the one place where it is set). k is chosen so that the offset at the
top of VE, where the light-load rows bind, is where the stacked core had it: the pump bench,
fed by the reference itself, delivers +35 to +48 mV at VIN 1.8 V with VE at 1.7 V, and −18 to
−36 mV at VIN 1.1 V with VE at 1.0 V (law 0 and −52.5 mV; commit 56f64dd, every corner). At VE's
bottom the offset is then 28 mV lower than on the stacked core (−0.2 mV at slow, VIN 1.1 V,
VE 0.2 V, against +26 mV on commit a67b418).

### The offset at the low end

At heavy load and low VIN, VE sits near its floor (0.16 V at slow, 0 C, VIN 0.94 V, 5 mA and
0.36 V at VIN 1.1 V; copy of the steady deck with VE saved, commit a67b418, extracted core), so
what the pump delivers there sets the lowest input. With the loss at about 0.035·(VE − VR) and
the divider's k·VIN added to VAIN, the delivered offset is

    V_OS ≈ A·(VIN − 1.8 V) + k·VIN − 0.035·(VE − VR)

and the law holds at one VE only. Three points bound k at A = 0.075 (by hand, from the loss
slope above and the Vsg of the window table, schematic):

| point | needs | bound on k |
|---|---|---|
| slow, 0 C, VIN 1.1 V, 5 mA, VE 0.36 V | V_OS at most the law's −52.5 mV | k ≤ 0.007 |
| fast, 70 C, VIN 1.8 V, 0.5 mA, VE at most VIN − 0.1 V | VG of 1.675 V (Vsg 0.125 V): V_OS ≥ −25 mV | k ≥ 0.017, no margin |
| fs, 70 C, VIN 1.1 V, 0.5 mA (row accuracy_hot_low_vin), VE at most VIN − 0.1 V | VG of 0.971 V (Vsg 0.129 V): V_OS ≥ −29 mV | k ≥ 0.049 |

Both cannot hold. The conflict does not come from the loss alone: at VIN 1.1 V the law's
−52.5 mV is already beyond what fs at 70 C allows at light load (the window rule's −24 mV
margin there, doc/crossings.md), and the loss adds 0.035 × 0.64 V = 22 mV between VE's heavy-load
and light-load values. We keep k = 0.054, which holds the light-load rows where they were, and
record the conflict: a later step must choose A with fs at 70 C in the window and the loss
written as a slope in VE, or give the light-load end more room (the OTA's top, or the pass
device's turn-down), before the offset can follow the law at VE's bottom.

What the pump buys at the low end, at slow, 0 C, 5 mA (extracted core; baseline: the same OTA and
pass device without the pump, benches/baseline.sp):

| VIN | baseline, error | regulator, error | regulator, ripple | regulator, VG − VE | law |
|---|---|---|---|---|---|
| 0.97 V | 4.2 mV | 2.1 mV | 0.4 mV | −18.0 mV | −62.3 mV |
| 0.94 V | 15.0 mV | 13.6 mV | 5.7 mV | −19.0 mV | −64.5 mV |
| 0.91 V | 41.2 mV | 66.5 mV | 35.7 mV | −18.9 mV | −66.8 mV |
| 0.88 V | 86.4 mV | 216.1 mV | 129.2 mV | −21.0 mV | −69.0 mV |

The regulator's figures are from a copy of the steady deck that also averages VE and VG and
prints VOUT's peak to peak over the same window, and the baseline's from benches/baseline.sp,
both through `signoff sim` on commit 56f64dd (slow corner, `--at vdd=V --at iload=5m`). At
review, on commit a67b418, the regulator gave 3.6, 19.6, 81.2 and 232.8 mV at the same points.
By linear interpolation between the points both hold 24 mV to about VIN 0.93 V (0.930 V
without the pump, 0.934 V with it), so the pump still buys nothing at the low end. The offset
at VE's bottom is the reference's VAIN − VR (−19.5 mV at VIN 0.94 V), since the loss there is
about zero, and the divider's k·VIN takes the rest of the law's −64.5 mV away. Below 0.94 V
the pump's own ripple grows (36 mV at 0.91 V). We take this to be the bootstrapped switches,
whose gates ride about 0.85·VIN above CT, failing to settle a slice within its transfer phase at
slow, 0 C; no run has isolated it. The specification's range ends at VIN 1.1 V, where the
regulator holds 3.7 mV at slow.

### Held pump

The held pump keeps its offset only if nothing leaks into VG or the buckets. Two lvt pfets at
Vgs = 0 leaked tens of nA at L 0.35, even at 0 C in the fs corner: the bootstrap's hold-off
device XMPY and the disable pull-up XMOFF. Both are at L 1, and the held offset drifts at most
1.9 mV over a 3.5 us hold at every corner (pm bench, every corner and both VIN, commit 31ca01e,
schematic). The row held_offset_drift guards it, because a drifting VE spoils α and the margin
that the pm bench reads (its tone phasors remove a window's mean but not a ramp).

### Entry order

When a slice enters transfer, its chain is lifted from the sample levels by VE − VR, which
charges the parasitics of C's plate and B's shield on CT, of M and of BT. If both transfer
switches close together, VG lends about half of that charge and dips 8 mV (fs_cold, VIN 1.1 V,
schematic). VG's switch therefore closes after VE's: its bootstrap transfer pfet XMTG is at L 1
against 0.35 on the VE side (L 0.5 on the schematic, where the chain carried less). On the
extracted core, whose chain carries about 150 fF to VSS, L 0.5 let VG dip 53 mV at each entry
and L 1 24 mV (pump bench, fast, VIN 1.8 V). A longer delay gives no smaller dip, and B's top
then floats above a lagging VG after fast VE steps and forward-biases the switch's p-well
(0.39 V at L 1.5 against 0.29 V at L 1, same bench). At VIN 1.8 V the remaining ripple is a
40 MHz tone from the entries and a 5 MHz tone from slices that do not deliver the same offset
(doc/failures.md).

The buckets return the charge they lost to the reference when they sample again, up to about
10 uA at VIN 1.8 V. The reference's output resistors are 1.8 kohm so that this moves VR by
about 10 mV rather than 30 mV (diagnostic runs of the whole regulator at fast, 1.8 V, 0.5 mA,
schematic, from a bench kept in a working copy and not committed).

## The reference's loops

`offset_ref` holds three feedback loops, and the row reference_stability holds their smallest
phase margin to 45° at every corner and VIN 1.1 and 1.8 V:

- the threshold loop: M1 sets VA to its Vgs. From the mirror gate P, a negative path runs through
  MPA, A and M1 to X1, and a positive one through RF, CF (200 ns) and MP1 to X1; both return
  through M2 and its cascode MC2 to P. It is broken at X1, ahead of the gates of M2 and MC2.
- the VR follower, a flipped follower: M3 from OR to XR, the shunt sink M4 from XR back to OR.
  It is broken at M4's gate.
- the VAIN follower, the same with M32 and M42, broken at M42's gate.

The bench ref_stability (benches/ref_stability.sp with scripts/ref_stability.py) makes Tian's
two injections at each break, a voltage run and a current run combined into the return ratio,
so a break that signal crosses both ways (a gate-drain capacitance) reads true. The loops lie
inside the cell, where a deck cannot insert a source in series: the script moves the terminals
that the deck names to a new node in the netlist that signoff supplies, and the deck's 0 V and
0 A sources join the two sides at the top level, so the operating point is the cell's own.

An AC analysis cannot show a switched-capacitor load, so the deck loads VR and VAIN in two
cases, built from kit devices as in ldo_core's slices, with the top level's wire loads:

- held: the four slices that sample at any instant, 3 pF from VR and 3 pF from VAIN each through
  its on switch (12 pF), and the off switches of the four in transfer;
- avg: the held case and the four returning buckets, each behind a 16.7 kohm res_high_po
  (T/(4C), T = 200 ns): the first-order average of a bucket that comes back half a slice period
  after it left.

The figure takes the worse case, which is the held one at every point but the threshold loop at
slow, VIN 1.8 V (56.81° against 56.83°). Against the running pump the averaged case is the close
one: a transient of the VR break with the schematic ldo_core switching gave 64.6° at sf_hot,
VIN 1.8 V, where the held case reads 53.9° and the averaged 63.8° (scratch decks; the deck's
header gives these, the pump's measured admittance at VR, and the method's check against a loop
whose margin was worked by hand). So the row is judged on the lower bound.

Worst margins, `signoff sim signoff/ldo.toml ref_stability` at every corner and VIN 1.1 and
1.8 V on commit dba4704 (schematic of offset_ref, the pump's load from kit devices):

| loop | worst margin | crossing | at | margins, 10 points | loop gain at 10 Hz | least gain margin |
|---|---|---|---|---|---|---|
| threshold | 56.8° | 3.86 MHz | slow, VIN 1.8 V | 56.8 to 105.0° | 3.1 to 9.7 dB | 9.4 dB |
| VR follower | 53.9° | 3.42 MHz | sf_hot, VIN 1.8 V | 53.9 to 70.7° | 33.0 to 39.4 dB | 26.3 dB |
| VAIN follower | 60.0° | 3.60 MHz | sf_hot, VIN 1.1 V | 60.0 to 77.0° | 32.4 to 39.3 dB | 26.9 dB |

No size was changed. The threshold loop has little gain, because the positive path through MP1
returns most of what the negative one does; at fast it crosses at 1.9 to 2.2 MHz with 94 to 105°. The
followers cross at 3.3 to 5.3 MHz, where the 1.8 kohm output resistor meets the decoupling array
and the buckets, and their margins rest on the buckets: with the slices taken out of a copy of
the deck, the VR follower had 43.5° at sf_hot, VIN 1.1 V. The pump samples from EN, as the
reference starts, so the reference never runs in the regulator without that load. The ten runs
take 39 CPU-s (2.3 CPU-s of ngspice each).

## Choice of A

`make window` runs `benches/window.sp` at the five corners and VIN 1.1 and 1.8 V. It prints the
pass device's Vsg at 0.5 and 5 mA, VR, VAIN and the window for V_OS:

    ΔV_top − Vsg_l  ≤  V_OS,top                                ΔV_top = 0.1 V
    V_OS,bottom  ≤  VIN − VE_min − Vsg_h                        VE_min = 0.2 V
    VIN − 0.1 V − V_OS,bottom ≤ 1.8 V                           (oxide, VE on its low clamp)

with V_OS,top = A·(VIN − 1.8 V) and V_OS,bottom = V_OS,top + k·VIN (the pump's loss above;
scripts/window.py now holds the drawn core's k = 0.054, and the table below was made with 0.031).
ΔV_top is the OTA's top headroom (its output stage is linear to VIN − 0.1 V), and VE_min its
linear floor above the 0.1 V clamp. A is the largest slope, in steps of 0.005, for which every
margin that depends on A (the rows at VIN 1.1 V) is at least 25 mV, the 4σ spread of V_OS from
mismatch estimated for the reference. The rows at VIN 1.8 V do not depend on A, since V_OS,top
is zero there; they are printed with their margins.

The table is from `make window` (scripts/window.py on signoff/ldo.toml, schematic) on the
circuit of commit bbd7ac7: the 1040 um pass device and the reference at A = 0.075. The vos column is the
reference's VAIN − VR, before the pump's loss.

| corner | VIN | Vsg 0.5 mA | Vsg 5 mA | VR | VAIN | vos | lower | upper |
|---|---|---|---|---|---|---|---|---|
| typical | 1.1 | 0.360 | 0.596 | 0.134 | 0.116 | −0.018 | −0.260 | 0.304 |
| typical | 1.8 | 0.309 | 0.530 | 0.135 | 0.193 | 0.057 | −0.209 | 1.070 |
| slow | 1.1 | 0.513 | 0.728 | 0.141 | 0.116 | −0.024 | −0.413 | 0.172 |
| slow | 1.8 | 0.464 | 0.667 | 0.142 | 0.193 | 0.051 | −0.364 | 0.933 |
| fast | 1.1 | 0.179 | 0.446 | 0.123 | 0.116 | −0.008 | −0.079 | 0.454 |
| fast | 1.8 | 0.125 | 0.371 | 0.125 | 0.192 | 0.067 | −0.025 | 1.229 |
| fs_cold | 1.1 | 0.259 | 0.499 | 0.144 | 0.118 | −0.025 | −0.159 | 0.401 |
| fs_cold | 1.8 | 0.208 | 0.431 | 0.145 | 0.195 | 0.050 | −0.108 | 1.169 |
| sf_hot | 1.1 | 0.429 | 0.671 | 0.123 | 0.114 | −0.010 | −0.329 | 0.229 |
| sf_hot | 1.8 | 0.377 | 0.604 | 0.125 | 0.190 | 0.066 | −0.277 | 0.996 |

The rule gives A = 0.075, so VR = 0.135 V and the divider's ratio is 0.106. The binding case is
turning the pass device down at light load: at fast (ff, 70 C) the 1040 um lvt device carries
0.5 mA at Vsg 0.179 V at VIN 1.1 V, with 27 mV of margin at A = 0.075, and 0.125 V at VIN 1.8 V,
where the margin is 25 mV whatever A is. At slow, 1.1 V, 5 mA the device needs 0.728 V, which
leaves 0.19 V on the heavy side.

The plan's A of 0.17 to 0.2 came from e-test thresholds. In this kit the lvt device is strong
enough that a plain LDO holds 1.1 V at slow, and the offset's gain shows at lower VIN or with a
smaller pass device. W and A were then sized together (doc/window-sizing.md): a 320 um device
at A = 0.23 lost turn-down at fs_cold, so 1040 um and A = 0.075 stay. A has not been re-derived
with the drawn core's loss; the offset at the low end below shows why it must be.

The oxide bound holds with room: at VIN 1.8 V the largest Vsg with VE on its clamp is
1.8 − 0.1 − V_OS,bottom, and V_OS,bottom is about +0.05 V there.

## Drawn core

`make layout` runs layout/ldo_core.tcl in Magic with the kit's generators and writes
build/layout/ldo_core.gds; `make layout-png` redraws doc/ldo_core.png.

- Buckets: 32 cap_mim_m3_1 units of 27.2 um, slice k's four in column k: C in rows 0 and 3, B
  in rows 1 and 2, so its C and B share a centroid and every slice has the same routes. Every
  top plate (metal4) is on M, joined down the column on metal4; C's bottom plates are CT, B's are
  BT, joined across their gap on metal3 over a metal2 shield tied to CT. A ring of 28 dummy
  units, both plates on VSS, surrounds the 4 by 8 array.
- Plates reach three metal2 tracks (CT, M, BT) in the channel right of each column, each from
  its lowest lead up to the slice: CT from rows 0 and 3 and the shield, M from the gap under
  row 0, BT from row 1.
- VE to VOUT bypass: eight more units in a row under the pass device, bottom plates on VOUT (the
  drain strap runs on over them), top plates on VE through a metal4 bus fed by a riser from VE's
  bus down the left edge (11.8 pF).
- Slices: one cell, placed above its column eight times: a row of sample switches and the
  inverter, and a row for each bootstrapped switch with XMS in its own deep n-well pocket (the
  kit's ring, tapped to VIN; p-well tapped to CT or BT) and the bootstrap MIM over the row. A metal3
  spine joins the rows; VSS, VG, VIN, VE, VSS and VR, VAIN run as metal4 buses across the top.
- Pass device: one row of 52 fingers of 20 um, sources to a VIN strap, drains to a VOUT strap,
  gates to a metal2 strap, n-well ring on VIN; XMOFF beside it. Through commit f7c54f0 it was 208
  fingers of 5 um: each finger is a device of its own in the extracted netlist, and the 156 fewer
  take about a fifth off every regulator run (doc/ci-time.md).
- ldo_core.area_um2 = 1.8369e5 (the clean-clone `.ci/run` on commit 3b49964); 1.7471e5 with the
  pass device in 208 fingers of 5 um, whose bypass units sat 15 um higher (`signoff run
  signoff/ldo_core.toml --only drc,lvs,pex` on commit 56f64dd); 1.4232e5 with B stacked over C in
  cap_mim_m3_2, commit d10e47f. The column pitch
  (61 um, from the slice's width in make layout's log) is set by the slice, not by the 29 um units.

A size change: edit the constants at the top of the script and the same size in
ip/ldo_core.spice (LVS compares them within 1%), then `make layout` and
`signoff run signoff/ldo_core.toml --only drc,lvs,pex`. Row widths, the spine, the column pitch and
the switch-row spacing follow the sizes. PASS_NF stays even (source stripes at both ends); XMP's
ad, as, pd, ps in the schematic are for 26 drain and 27 source stripes of 0.29 um and change with it. UNIT is at
most 30 um; the joins on M keep 1.3 um from the unit's metal4 strip on its bottom plate.

Extraction (Magic, parasitics "c"): the deep n-well pockets become linear capacitance only,
120 aF/um2 from deep n-well to substrate and from p-well to deep n-well; no diode is extracted.
Magic also puts about 70 fF between the plates of each unit (the plates' metal counted through
the capm), and 157 fF from BT to CT through the shield, on top of the MIM devices (extracted
netlist of commit 56f64dd).

### Budgets on the drawn core

The plan's budgets, restated where the pump changed. Figures are from the whole `signoff run` of
both configurations on commit 56f64dd (extracted core), unless the row names another run; the
chain's capacitance is read from the extracted netlist.

| quantity | plan | now | note |
|---|---|---|---|
| chain capacitance to fixed nets, a slice | not budgeted | 133 fF (87.7 fF on CT, 18.1 on M, 27.0 on BT), the same in every slice | extracted netlist of commit 56f64dd; 107 fF with B stacked over C in cap_mim_m3_2, 147 fF in the first column array, 165 to 195 fF in the point-symmetric array |
| switched load g_sc | 3 uS | 8.7 to 9.2 uS (pump bench, every corner) | 6.8 to 7.5 uS on the stacked core; B's shield and the VG bootstrap now load CT, which VE drives |
| pump loss at the top of VE | none | about 0.035·(VE − VR); the divider carries 0.054·VIN (ratio 0.129), so the delivered offset at VE = VIN − 0.1 V lies 35 to 48 mV above the law at VIN 1.8 V and 17 to 34 mV above it at 1.1 V (pump bench, fed by the reference) | at VE's bottom the offset is VAIN − VR, 28 mV below the stacked core's; the law is still not reached there (the offset at the low end) |
| OTA bias | not budgeted | 1.5 times the first (XRB 50.7 um); gm 1.5 to 2.2 mS (ota_gain bench) | the switched load takes up to about 11 uA from VE at VIN 1.8 V |
| VE to VOUT bypass | none | 11.8 pF of MIM (eight cap_mim_m3_1 units) in the core | ripple 4.66 to 4.27 mV at sf_hot, VIN 1.8 V on the stacked core; pm_light 49.8 to 48.8° there with 9.8 pF, buckets side by side (copies of the decks, doc/failures.md) |
| α, held pump at 0.5 mA | ≥ 0.45 | 0.793 to 0.844 | held_alpha |
| held offset drift | not budgeted | 0.51 to 1.34 mV | held_offset_drift |
| ripple at 5 mA | ≤ 3 mV | 0.7 to 1.6 mV at VIN 1.1 V, 3.0 to 3.9 mV at 1.8 V | ripple (5 mV) met; the plan's 3 mV budget is missed at VIN 1.8 V at four corners |
| phase margin, held | ≥ 55° | 49.6° light, 83.5° heavy (sf_hot, 1.8 V) | below the plan's 55° budget, within the rows' 45°; 57.4° light before the OTA's bias rose |
| bootstrap capacitor | not budgeted | 128 fF against about 30 fF extracted on its nodes | 72 fF lost the gate drive at fs_cold, 1.1 V |
| quiescent current | ≤ 300 uA | 143 uA (typical, 1.2 V) | 108 uA before the OTA's bias rose |

## The model

model/ldo_model.py predicts the regulator's DC figures from block runs at one corner, which the
model bench (scripts/model_bench.py, `signoff sim signoff/ldo.toml model`) makes in its own run
folder: the pass device's DC sweep, the pump at the two VE levels that the loads need, the OTA
with its output held at each of those VE, the offset spread and the noise. The same bench runs
the whole regulator from 0.5 to 5 mA, the transistors' figure the model is compared with, and
takes the model's figures at the load currents that run measured. A second bench, model_blocks
(`model_bench.py --blocks`), runs the pass device, the pump and the OTA alone and takes the
model's VOUT error at the specification's 0.5 and 5 mA: the row model_accuracy reads it, so that
the planted fault of the OTA's tail, which reruns that row at every corner, reruns no whole
regulator.

In DC the pass device sets VG for each load, and the pump's offset line V_OS = V0 + s·VE (from
its two settled levels, s its loss) gives VE = (VIN − Vsg(I) − V0)/(1 + s). The pump takes a
mean current I_sc(VE) = I_a + g_sc·(VE − VE_a) from VE, and the OTA, swept at that VE, must give
exactly that: the input vd at which its output current meets I_sc is VOUT's error, and load
regulation is |vd_l − vd_h|/(I_h − I_l). The small-signal gain A = gm/(g_out + g_sc) is the
slope of the same balance. A linear model built on A read 43% low at fast, VIN 1.8 V, because
the OTA's gm falls by 12% across the 11 mV its input needs there (doc/failures.md, the model).

The offset spread comes from one operating point with 30 copies of the OTA (at both loads' VE)
and of the reference, each its own mismatch draw under a fixed seed: the OTA's current at zero
input over gm is its offset, and a shift of the reference's VAIN − VR moves VE by
−ΔV_OS/(1 + s), which the input follows at 1/A. The noise is an estimate from .noise of the
OTA (referred to its input) and of the reference, 10 Hz to 100 kHz, a band the loop copies to
VOUT at a gain of one; the pump is clocked and ngspice has no periodic noise analysis, so the
buckets' sampled kT/C is added by hand and the figure is an estimate, not a simulation of the
running circuit.

Figures from the model bench at every corner (the clean-clone `.ci/run` on commit 7ddd90e, the
same to every digit as `signoff sim signoff/ldo.toml model` on the working copy of commit
6b3c208; extracted core for the transistors' figures; each corner at its own VIN):

| corner | load regulation, model | transistors | difference | error at 0.5 / 5 mA, model | transistors | σ of the error | noise estimate |
|---|---|---|---|---|---|---|---|
| typical | 0.394 mV/mA | 0.390 mV/mA | 1.0% | 4.90 / 3.16 mV | 4.89 / 3.16 mV | 0.70 / 0.74 mV | 8.4 uV |
| slow | 0.412 | 0.405 | 1.8% | 3.59 / 1.77 | 3.43 / 1.63 | 0.72 / 0.78 | 8.2 uV |
| fast | 0.654 | 0.666 | 1.8% | 10.55 / 7.65 | 10.75 / 7.79 | 0.68 / 0.69 | 8.9 uV |
| fs_cold | 0.477 | 0.481 | 0.8% | 5.48 / 3.37 | 5.47 / 3.34 | 0.68 / 0.72 | 8.2 uV |
| sf_hot | 0.380 | 0.381 | 0.2% | 3.38 / 1.69 | 3.34 / 1.65 | 0.73 / 0.78 | 8.6 uV |

The spread is the OTA's (σ 0.68 to 0.79 mV of input offset); the reference's VAIN − VR spreads
by σ 3.4 to 3.8 mV, which the loop divides by A (110 to 170), so the model's yield inside
±24 mV is 100% of its 30 samples at both loads and every corner. The noise is the OTA's own
(8.2 to 8.9 uV rms); the reference's 48 to 53 uV reach VOUT divided by A as well.

The pump's refresh lag: after a VE step, VG follows at once by the capacitive share f0 of its
final step and the rest as each entering slice refreshes the offset, one slot (25 ns) at a time.
The model bench reads both from the pump deck's VE step: f0 = 0.81 to 0.86 and τ = 157 to
179 ns over the corners, so the running pump passes VE to VG as (1 + s)(1 + jωf0τ)/(1 + jωτ),
a lag of 3.5 to 5.2 degrees at 2 MHz. The held pump passes f0·(1 + s) at every frequency, the α
that held_alpha measures (0.79 to 0.84), so the running loop has the held loop's gain at its
crossover and that lag on top. Taken at the held loop's crossover (pm bench, same CI run), the
running loop's margin is estimated at the held margin less 3.0 to 5.5 degrees:

| corner, VIN | held pm, 0.5 mA | crossover | running pm, estimate | held pm, 5 mA | running pm, estimate |
|---|---|---|---|---|---|
| typical, 1.1 V | 64.3° | 1.85 MHz | 59.7° | 87.9° | 83.3° |
| typical, 1.8 V | 57.2° | 2.40 MHz | 53.2° | 86.9° | 83.5° |
| slow, 1.1 V | 70.0° | 1.48 MHz | 66.0° | 90.0° | 86.1° |
| slow, 1.8 V | 65.4° | 2.05 MHz | 62.0° | 90.9° | 87.9° |
| fast, 1.1 V | 57.6° | 2.18 MHz | 52.8° | 85.6° | 80.7° |
| fast, 1.8 V | 51.9° | 2.63 MHz | 47.6° | 83.6° | 80.0° |
| fs_cold, 1.1 V | 68.6° | 1.52 MHz | 63.1° | 89.6° | 84.1° |
| fs_cold, 1.8 V | 64.0° | 2.03 MHz | 59.2° | 89.9° | 85.7° |
| sf_hot, 1.1 V | 57.1° | 2.32 MHz | 52.4° | 85.6° | 80.9° |
| sf_hot, 1.8 V | 49.6° | 2.91 MHz | 45.5° | 83.5° | 80.0° |

The refresh figures are the model bench's at each corner's own VIN, used at both ends of VIN;
the crossover's small rise from the running loop's extra gain below it (0.2 dB at 3 MHz) is left
out. At sf_hot, VIN 1.8 V, 0.5 mA the running margin is estimated at 45.5°, within half a degree
of the held rows' 45°. These are estimates from the model: the specification's margin rows are
taken with the pump held, where the loop is linear and can be measured.

## Logic

The phase generator is specified at transistor level, and it is judged by its own benches
(phase_gen for the gaps and HOLD, phase_gen_illegal for the recovery of the counter). The
regulator has no synthesised logic, so it has no RTL model, reset test or OpenROAD flow. Those
come with the trim of the offset slope, which is the first digital block.

## Deviations from the plan

| item | plan | here | reason |
|---|---|---|---|
| bucket bottom plates | third transfer switch between C and B | shared bottom node M | one switch fewer per slice, no extra p-well |
| OTA C_c | ≈ 30 pF | 100 pF (34 MIM of 38 um) in series with 300 ohm, which 30 pF bypasses above 18 MHz | gm of 1.5 to 2.2 mS (ota_gain bench, slow to fast, at 1.5 times the first bias) cuts the switched-load error g_sc·(VE − VR)/gm; 100 pF keeps the enable ramp within the start-up row; the resistor's zero holds the held-loop margin at VIN 1.8 V, and the bypass keeps VE held against the pump's entry kicks |
| OTA topology | self-biased folded cascode, NMOS input | self-biased recycling current-mirror OTA: NMOS pair split 3:1, PMOS diodes at the folding nodes, one lvt PMOS pull-up with a mirrored NMOS pull-down, no cascode in the signal path | at VIN 1.8 V, fast, 70 C, 0.5 mA VE sits at 1.661 V in the loop, 0.14 V below VIN (a copy of the steady deck on commit a67b418, extracted core). A cascoded output stack has lost its gain there: the folded cascode's loaded gain was 24 to 71 V/V at VIN − 0.3 V, and a plain folded cascode reached gm 0.39 mS at 66 uA (doc/failures.md; single-bench runs on the schematic, not kept). The single-PMOS pull-up stays linear to VIN − 0.1 V, and the recycling pair gives 1.45 times the transconductance for the same current |
| OTA high clamp | VIN − 0.1 V | none | a clamp that holds the overload leaks enough at VIN − 0.1 V to cost the gain there; the pump carries VE to VG below VIN |
| A | 0.17 to 0.2 | 0.075 (VR 0.135 V), divider ratio 0.129 | window rule above; the divider carries the drawn pump's loss at the top of VE, 0.054·VIN |
| pass W | ≈ 1200 um | 1040 um in 52 fingers of 20 um | the light-load turn-down at fast binds (window above), and a smaller device lifts Vsg there |
| bucket plates | MIM over substrate | every top plate on M; C's bottom plate on CT, B's on BT over a metal2 shield tied to CT | M faces no fixed net and BT's plate faces CT, so their charge stays in the chain; the chain loses half what the stacked core did |
| bootstrap reference | bucket side of each switch | CT for both switches | the VG switch's bootstrap took its charge out of B: moving it to CT gave back 61 mV of offset at fast, VIN 1.8 V, VE 1.7 V (commit a67b418, extracted core) |
| VE to VOUT | C_c only | 11.8 pF of MIM from VE to VOUT in the drawn core, besides C_c | each entering slice's charge comes from VOUT's 200 pF rather than through the nulling resistor |
| reference outputs, start-up | VR, VAIN | VR, VAIN and RDY, which releases the OTA's output and the pass gate; EN biases the OTA | the OTA brought VOUT up before VAIN − VR had settled, and VOUT overshot; enabled by RDY, the OTA's bias start-up pulled VE down at a re-enable |
| reference outputs | not given | 1.8 kohm from each buffer to its decoupling array | the buckets return up to 10 uA; 5 kohm moved VR 30 mV |
| phase generator | eight non-overlap slices | one break-before-make pair per counter bit, shared by slices k and k + 4 | X_(k+4) = ¬X_k; half the transistors |
