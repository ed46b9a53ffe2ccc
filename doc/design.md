# cueshift-ldo design notes

cueshift-ldo regulates 0.8 V for a SKY130 digital core rail at 0.5 to 5 mA from VIN 1.1 to 1.8 V,
0 to 70 C. The error amplifier (`ota`) drives VE. The offset pump (subcircuits `pump_slice` and `pump_bsw` in `ldo_core`) carries VE to the
pass gate VG through series buckets that hold −VR and +VAIN, so VG = VE + VAIN − VR less the
pump's loss. With VR = 1.8·A and VAIN = (A + k)·VIN, where k is the pump's loss (0.082 on the
drawn core), the delivered offset is V_OS = A·(VIN − 1.8 V) with VE at the top of its range
(see the pump's loss below). The offset
reference (`offset_ref`) makes VR from an nfet_01v8 threshold and VAIN from a poly divider. The phase generator (`phase_gen`)
turns the 40 MHz clock into eight sample/transfer phase pairs. The pass device (XMP in `ldo_core`) is a
pfet_01v8_lvt at L = 0.35 um. The technique follows "A Smart-Offset Analog LDO with 0.3V Minimum
Input Voltage and 99.1% Current Efficiency" (section III).

## Blocks and ports

| block | ports | file |
|---|---|---|
| ota | VIN VSS EN INP INN OUT CC | ip/ota.spice |
| offset_ref | VIN VSS EN VR VAIN RDY | ip/offset_ref.spice |
| ldo_core (offset pump and pass device, drawn) | VIN VSS EN VE VG VR VAIN VOUT PH1_0..7 PH2_0..7 | ip/ldo_core.spice, layout/ldo_core.tcl |
| phase_gen | VIN VSS CLK EN HOLD PH1_0..7 PH2_0..7 | ip/phase_gen.spice |
| ldo (top) | VIN VSS VREF VFB VOUT EN CLK HOLD | ip/ldo.spice |

The OTA's non-inverting input is VFB, so a rising VOUT lifts VE and VG and turns the pass device
down. CC is tied to VOUT inside `ldo`, so the Miller capacitor spans pump and pass device.

Start-up order: EN starts the reference and the phase generator, so the pump samples VR and VAIN
into its buckets at once. The reference's RDY, which a copy of its mirror current raises once the
threshold loop runs (0.20 us after EN at fast, VIN 1.8 V; 0.63 us at slow, VIN 1.1 V; ref_startup
deck with the reference alone), enables the
OTA and releases the pass gate (the EN pin of `ota` and of `ldo_core`). RDY is a timer, not a
level check: it holds VOUT back while the reference starts, and its capacitor is a compromise
between the overshoot at fast, VIN 1.8 V (19.5 mV, row 24 mV) and the start-up at slow, VIN
1.1 V (VOUT 802 mV when the regulation bench's first window opens at 3.2 us); doc/failures.md
has both.

## Offset pump

Each of the eight slices has two 3 pF cap_mim_m3_1 buckets. While sampling (PH1), C holds VR
and B holds VAIN, both against a shared bottom node M at VSS. In transfer (PH2) two bootstrapped
switches connect C's top to VE and B's top to VG, so the chain VE, C, M, B, VG gives
VG = VE − VR + VAIN.

We share the bottom node M between the two buckets. The plan had a third transfer switch
between the two bottom plates; with one node the path needs one switch fewer per slice and M
never needs a p-well of its own. M is grounded by its own sample switch.

The transfer switches are nfet_01v8 in deep n-well. Each switch's p-well and its bootstrap
reference sit on the bucket side, which is the lower node while the slice samples (VR, VAIN),
so no junction forward-biases when VE or VG is high. The bootstrap capacitor (128 fF MIM, four times the 30 fF that its nodes carry as drawn) is
charged to VIN while the slice samples and is placed between the bucket node and the gate in
transfer, so the gate rides about 0.85·VIN above the channel and every oxide stays within VIN.

Four slices are in transfer at any time, one leaves and one enters every 25 ns. Each entering
slice recharges its parasitics from VE, which loads the OTA as a switched conductance g_sc
(4.9 to 6.3 uS, pump bench on commit 47e83ad, schematic).

### The pump's loss

Some of an entering slice's parasitics are charged from VG: M's node (half of it), B's top node
and the bootstrap nodes of the VG switch. VG carries only capacitance, so in steady state the
charge comes out of B, and the pump delivers less offset than VAIN − VR by about

    δ ≈ [C_M·(VE − VR) + 2·(C_BT·(VG − VAIN) + Q_boot)] / C_B

which grows with VE. On the pump bench of commit 696b72d at fast (schematic; ideal VR and VAIN
through 2 kohm, a 5 pF stand-in for the gate) it was 71 mV at VIN 1.8 V with VE at 1.7 V, and
13 mV the other way with VE at 0.2 V. Two changes act on it:

- B's bottom plate lies over a metal shield tied to CT. The plate's 30 fF then sits across C,
  whose voltage is VR in both phases, so it no longer takes charge at every entry (17 mV of
  the 71, the same bench with the shield in a working copy). The drawn core must keep that shield under every B bucket.
- The remaining loss with VE at the top of its range is 0.031·VIN within 5 mV at every corner,
  and about zero at the bottom (pump bench on commit 47e83ad, schematic, VG loaded by the pass
  device: V_OS at VE = VIN − 0.1 V is −4 to +3 mV at VIN 1.8 V, −54 to −50 mV at 1.1 V, where the
  law gives 0 and −52.5 mV). The reference's divider ratio
  is A + 0.031, so the delivered offset follows V_OS = A·(VIN − 1.8 V) where the light-load
  bound binds (VE high), and lies up to 0.031·VIN above it with VE low, where the heavy-load
  bound has 0.19 V to spare.
- The drawn core loses more. Its extraction puts 22 to 30 fF from M and from BT to VSS and up to
  25 fF from a BT to a neighbouring slice's CT (the middle channel's metal3 tracks), against
  the 5 fF estimates, and the pump bench on the extracted core delivered 69 mV less than the law
  at fast, VIN 1.8 V, VE 1.7 V with the divider at 0.106 (`signoff sim signoff/ldo.toml pump
  --corner fast --at vdd=1.8`, commit b7e3444, extracted). The divider's ratio is now
  A + 0.069 = 0.144, which brings that figure to −3 mV (same run on commit 5797d3b). With VE
  low the offset then lies up to 0.069·VIN above the law, 76 mV at VIN 1.1 V, against the
  heavy-load bound's 0.19 V. The routes that carry the loss are long because the buckets of a
  slice sit at opposite corners of the common-centroid array.
- With the 128 fF bootstrap the same bench delivers −15 mV at fast, VIN 1.8 V, VE 1.7 V, and
  VE then had to sit at its top at 0.5 mA (doc/failures.md, the extracted core at VIN 1.8 V).
  The divider's ratio is now A + 0.082 = 0.157 (XRTOP 384.3 um, XRBOT 73.4 um), which lifts
  VAIN by 23 mV at VIN 1.8 V. With VE low the offset lies up to 0.082·VIN above the law, and the
  heavy-load bound at slow, VIN 1.1 V keeps 0.13 V by the window rule.
- With each slice's buckets in one column and B stacked over C (doc/failures.md), the chain
  carries 107 fF to fixed nets instead of 165 to 195 fF, and the pump loses 0.052·VIN to
  0.067·VIN at VE = VIN − 0.1 V (pump bench, whole run on commit d10e47f). The divider keeps
  0.157: the offset at VE's top lies 27 to 43 mV above the law at VIN 1.8 V, which keeps VE
  lower at light load, and at VE's bottom, where the heavy-load bound binds, the offset is
  where it was (22 to 26 mV at VIN 1.1 V).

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

## Choice of A

`make window` runs `benches/window.sp` at the five corners and VIN 1.1 and 1.8 V. It prints the
pass device's Vsg at 0.5 and 5 mA, VR, VAIN and the window for V_OS:

    ΔV_top − Vsg_l  ≤  V_OS,top                                ΔV_top = 0.1 V
    V_OS,bottom  ≤  VIN − VE_min − Vsg_h                        VE_min = 0.2 V
    VIN − 0.1 V − V_OS,bottom ≤ 1.8 V                           (oxide, VE on its low clamp)

with V_OS,top = A·(VIN − 1.8 V) and V_OS,bottom = V_OS,top + k·VIN (the pump's loss above;
scripts/window.py now holds the drawn core's k = 0.082, and the table below was made with 0.031).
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
with the drawn core's larger loss.

The oxide bound holds with room: at VIN 1.8 V the largest Vsg with VE on its clamp is
1.8 − 0.1 − V_OS,bottom, and V_OS,bottom is about +0.05 V there.

## Drawn core

`make layout` runs layout/ldo_core.tcl in Magic with the kit's generators and writes
build/layout/ldo_core.gds; `make layout-png` redraws doc/ldo_core.png.

- Buckets: each of the 16 sites holds a stack: a 27.2 um cap_mim_m3_1 unit of C (metal3
  to metal4, bottom plate CT) with a 25.5 by 29.02 um cap_mim_m3_2 unit of B (metal4 to
  metal5, top plate BT) over it, the two sharing M, the metal4 plate between them. C's top
  contacts lie in a strip on its west edge, clear of B's capm2 (Magic's cap2m.8), and B is
  turned 180 degrees so that its own metal4 contacts lie over that strip. M and BT then face no
  fixed net, and CT's plate faces the substrate alone. Slice k's two stacks fill rows 0 and 1
  of column k, so its C and B share a centroid and every slice has the same routes; a ring of
  20 dummy stacks, every plate on VSS, surrounds the 2 by 8 array.
- Plates reach three metal2 tracks (CT, M, BT) in the channel right of each column: CT from C's
  metal3 plate, BT from B's metal5 plate through via4, M across the gap between the slice's
  two rows, where its two B plates are joined on metal4.
- VE to VOUT bypass: four more stacks under the pass device, C's metal3 and B's metal5 plates
  on VOUT, M on VE, fed by a metal4 riser from VE's bus down the left edge (11.8 pF).
- Slices: one cell, placed above its column eight times: a row of sample switches and the
  inverter, and a row for each bootstrapped switch with XMS in its own deep n-well pocket (the
  kit's ring, tapped to VIN; p-well tapped to S) and the bootstrap MIM over the row. A metal3
  spine joins the rows; VSS, VG, VIN, VE, VSS and VR, VAIN run as metal4 buses across the top.
- Pass device: one row of 208 fingers, sources to a VIN strap, drains to a VOUT strap, gates to a
  metal2 strap, n-well ring on VIN; XMOFF beside it.
- ldo_core.area_um2 = 1.4232e5 (`signoff run signoff/ldo_core.toml --only drc,lvs,pex` on commit
  d10e47f; 1.7319e5 with the buckets side by side, clean-clone CI run on commit b029618). The
  column pitch (61 um, from the slice's width in make layout's log) is set by the slice, not by
  the 31 um stacks.

A size change: edit the constants at the top of the script and the same size in
ip/ldo_core.spice (LVS compares them within 1%), then `make layout` and
`signoff run signoff/ldo_core.toml --only drc,lvs,pex`. Row widths, the spine, the column pitch and
the switch-row spacing follow the sizes. PASS_NF stays even (source stripes at both ends); XMP's
ad, as, pd, ps in the schematic are for 208 stripes of 0.29 um and change with it. UNIT, B_W
and B_L are at most 30 um. B_W, B_L and B_DX do not follow UNIT by themselves: B's capm2 must keep
0.08 um from C's top contacts (Magic's cap2m.8) and 1.34 um from C's metal4 strip on CT (cap2m.11),
and B's area must stay C's within 1%.

Extraction (Magic, parasitics "c"): the deep n-well pockets become linear capacitance only,
120 aF/um2 from deep n-well to substrate and from p-well to deep n-well; no diode is extracted.
Magic also puts about 74 fF between the plates of each C unit and 62 fF between those of each B
unit (the plates' metal counted through the capm and capm2), on top of the MIM devices (pump
bench's extracted netlist, stacked buckets).

### Budgets on the drawn core

The plan's budgets, restated where the pump changed. Figures are from the clean-clone CI run on
commit 727cbe5 (extracted core), unless the row names another run; the chain's capacitance is
read from the extracted netlist of the pump bench.

| quantity | plan | now | note |
|---|---|---|---|
| chain capacitance to fixed nets, a slice | not budgeted | 107 fF (53 fF on CT, 22 on M, 32 on BT), the same in every slice | extracted netlist; 147 fF with the buckets side by side in one column, 165 to 195 fF in the point-symmetric array |
| switched load g_sc | 3 uS | 6.8 to 7.5 uS (pump bench, every corner) | 4.6 to 5.0 uS on the schematic with wire-load estimates (commit 77824b7); about 10.5 uS in the point-symmetric array |
| pump loss at the top of VE | none | the divider carries 0.082·VIN (ratio 0.157), the point-symmetric array's loss; the stacked array loses 0.052·VIN to 0.067·VIN, so the delivered offset at VE = VIN − 0.1 V lies 27 to 43 mV above the law at VIN 1.8 V and 24 to 33 mV above it at 1.1 V (pump bench) | the surplus keeps VE further from its top at light load; at VE's bottom the offset is as before (vos_lo_v 22 to 26 mV at 1.1 V) |
| OTA bias | not budgeted | 1.5 times the first (XRB 50.7 um); gm 1.5 to 2.2 mS (ota_gain bench) | the switched load takes up to about 11 uA from VE at VIN 1.8 V |
| VE to VOUT bypass | none | 11.8 pF of MIM in the core | ripple 4.66 to 4.27 mV at sf_hot, VIN 1.8 V, stacked buckets; pm_light 49.8 to 48.8° there with 9.8 pF, buckets side by side (copies of the decks, doc/failures.md) |
| α, held pump at 0.5 mA | ≥ 0.45 | 0.752 to 0.820 | held_alpha |
| held offset drift | not budgeted | 0.58 to 2.44 mV | held_offset_drift |
| ripple at 5 mA | ≤ 3 mV | 0.6 to 1.3 mV at VIN 1.1 V, 2.5 to 4.4 mV at 1.8 V | ripple (5 mV) met; the plan's 3 mV budget is missed at VIN 1.8 V at four corners |
| phase margin, held | ≥ 55° | 48.6° light, 83.1° heavy (sf_hot, 1.8 V) | below the plan's 55° budget, within the rows' 45°; 57.4° light before the OTA's bias rose |
| bootstrap capacitor | not budgeted | 128 fF against about 30 fF extracted on its nodes | 72 fF lost the gate drive at fs_cold, 1.1 V |
| quiescent current | ≤ 300 uA | 143 uA (typical, 1.2 V) | 108 uA before the OTA's bias rose |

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
| OTA topology | folded cascode | recycling folded cascode with a mirror output stage | 1.45× the transconductance for the same current, output to VIN − 0.1 V |
| OTA high clamp | VIN − 0.1 V | none | a clamp that holds the overload leaks enough at VIN − 0.1 V to cost the gain there; the pump carries VE to VG below VIN |
| A | 0.17 to 0.2 | 0.075 (VR 0.135 V), divider ratio 0.157 | window rule above; the divider carries the drawn pump's loss of 0.082·VIN |
| pass W | ≈ 1200 um | 1040 um in 208 fingers | the light-load turn-down at fast binds (window above), and a smaller device lifts Vsg there |
| bucket B | MIM over substrate | cap_mim_m3_2 stacked over C's cap_mim_m3_1, the two sharing M | M and BT face no fixed net, and CT needs no shield; an earlier metal2 shield under B, tied to CT, itself loaded CT |
| VE to VOUT | C_c only | 11.8 pF of MIM from VE to VOUT in the drawn core, besides C_c | each entering slice's charge comes from VOUT's 200 pF rather than through the nulling resistor |
| reference outputs, start-up | VR, VAIN | VR, VAIN and RDY, which enables the OTA and releases the pass gate | the OTA brought VOUT up before VAIN − VR had settled, and VOUT overshot |
| reference outputs | not given | 1.8 kohm from each buffer to its decoupling array | the buckets return up to 10 uA; 5 kohm moved VR 30 mV |
| phase generator | eight non-overlap slices | one break-before-make pair per counter bit, shared by slices k and k + 4 | X_(k+4) = ¬X_k; half the transistors |
