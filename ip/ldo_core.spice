* BOOTSTRAPPED TRANSFER SWITCH
* S is the bucket side: the main switch's p-well and the bootstrap reference sit there, because
* that node is the lower one while the slice samples, so no junction forward-biases when VE or
* VG is high. In transfer the gate rides about 0.85*VIN above R, the bootstrap reference, so every
* oxide stays within VIN. R is the slice's CT for both switches: VE drives it, so the charge that
* lifts the bootstrap nodes at each entry comes from VE. Taken from BT, as first drawn, it came
* out of bucket B and was lost offset.
.subckt pump_bsw VIN VSS ON ONB S D R ltg=0.35
* main switch, deep n-well
* The p-well and deep n-well junctions come from the drawn pocket after extraction; the
* switch's own drain junction (ad, pd) models the p-well to channel diode that could forward-bias.
XMS D G S S sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ ~400 ohm at Vgs 1 V, 4 slices in parallel

* bootstrap capacitor
XCB T BT sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 128 fF: about four times the ~30 fF that G, T and BT carry as drawn; 72 fF left the switch too little drive at fs, 0 C, VIN 1.1 V

* off phase: cap to VIN, gate and bottom plate to VSS
XMB0 BT ONB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPT T G VIN T sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ recharges CB, well rides T; L 1 for low leakage while HOLD keeps the switch on
XMG1 G VIN X VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ cascode keeps G-X oxide within VIN; L 0.5 for low leakage
XMG0 X ONB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPY Y ON VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ holds the top switch off
* XMPY's off current reaches R through XMY and XMBS while the switch is on. At L 0.35 it was
* 35 nA a switch at fast, 70 C, and emptied the held slices into VG; at L 1 it is below 1 nA.

* on phase: cap between R and G
XMBS BT G R VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMTG G Y T T sky130_fd_pr__pfet_01v8_lvt w=1 l={ltg} ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sets how fast G rises
XMY Y G BT VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ keeps the top switch on as BT rises
XMY2 Y ON BT VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ start kick while BT is low
.ends pump_bsw

* ONE SLICE
* Sample: C holds VR and B holds VAIN, both against a shared bottom node M at VSS.
* Transfer: VE - C - M - B - VG in series, so VG = VE - VR + VAIN. The shared bottom node
* replaces a third transfer switch between the two bottom plates.
.subckt pump_slice VIN VSS VE VG VR VAIN PH1 PH2
* buckets
* Each 3 pF bucket is two 27.2 um MIM units (the generator stops at 30 um): 3.001 pF against
* 2.994 pF for one 38.5 um plate at typical. A slice's four units fill one column of the array,
* C, B, B, C, so C and B share a centroid and every slice has the same routes (unequal routes made
* slices deliver unequal offsets: a tone at one slice's period). Every top plate is on M, so M
* faces no fixed net; C's bottom plate is CT, which VE drives; B's bottom plate is BT, drawn over
* a metal2 shield tied to CT, so its plate capacitance lands across the chain and not on VSS.
* Charge that M or BT lend to a fixed net comes out of B and is lost offset.
XCC0 M CT sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2 $ C, half of 3 pF: 4 slices in series-pairs give 6 pF against the 1 pF pass gate, alpha ~0.85
XCC1 M CT sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2 $ C, other half
XCB0 M BT sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2 $ B, half of 3 pF
XCB1 M BT sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2 $ B, other half

* sample switches
XM1C CT PH1 VR VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ settles 3 pF in < 20 ns
XM1M M PH1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM1B BT PH1 VAIN VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* transfer switches
XINVP ONB PH2 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XINVN ONB PH2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSWE VIN VSS PH2 ONB CT VE CT pump_bsw
* VG's switch closes after VE's, so that VE lifts an entering slice's chain and its parasitics
* from the sample levels before VG joins. Pump bench, fast, VIN 1.8 V, extracted core with the
* buckets side by side (147 fF from the chain to fixed nets): with XMTG at L 0.5 VG dipped 36 mV
* at each entry, at L 0.7 22 mV, at L 1 22 mV too; but the longer the delay, the further B's top
* floats above a lagging VG after the bench's fast VE step, which forward-biases this switch's
* p-well: 0.20 V at L 0.7 against 0.36 V at L 1 (0.24 and 0.37 V at sf_hot). With the stacked
* buckets (107 fF) and L 0.7: 19 mV and 0.24 V (0.25 V at sf_hot). Side by side in cap_mim_m3_1
* with this switch bootstrapped from CT: 11.9 to 14.3 mV at VIN 1.8 V and 0.23 V at worst (sf_hot,
* 1.8 V; pump bench fed by the reference, whole run on commit 56f64dd).
XSWG VIN VSS PH2 ONB BT VG CT pump_bsw ltg=0.7 $ XMTG at L 0.7 delays the gate

.ends pump_slice

* DRAWN CORE: EIGHT-PHASE OFFSET PUMP AND PASS DEVICE
.subckt ldo_core VIN VSS EN VE VG VR VAIN VOUT PH1_0 PH1_1 PH1_2 PH1_3 PH1_4 PH1_5 PH1_6 PH1_7
+ PH2_0 PH2_1 PH2_2 PH2_3 PH2_4 PH2_5 PH2_6 PH2_7
XS0 VIN VSS VE VG VR VAIN PH1_0 PH2_0 pump_slice
XS1 VIN VSS VE VG VR VAIN PH1_1 PH2_1 pump_slice
XS2 VIN VSS VE VG VR VAIN PH1_2 PH2_2 pump_slice
XS3 VIN VSS VE VG VR VAIN PH1_3 PH2_3 pump_slice
XS4 VIN VSS VE VG VR VAIN PH1_4 PH2_4 pump_slice
XS5 VIN VSS VE VG VR VAIN PH1_5 PH2_5 pump_slice
XS6 VIN VSS VE VG VR VAIN PH1_6 PH2_6 pump_slice
XS7 VIN VSS VE VG VR VAIN PH1_7 PH2_7 pump_slice

* disabled: pass gate to VIN
XMOFF VG EN VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ turns the pass device off in < 1 us; L 1: 72 nA into VG at fast with L 0.35, 1.6 nA now

* VE TO VOUT BYPASS
* An entering slice lifts its chain's parasitics (about 133 fF) from the sample levels to VE.
* Without this capacitor that charge reaches VE through the amplifier's Miller network, where
* the nulling resistor (300 ohm) holds each kick on VE and VG for some 10 ns: the 40 MHz part of
* the ripple. Direct capacitance from VE to VOUT takes the charge from VOUT's 200 pF instead. As
* a Miller capacitor without a resistor it adds a right-half-plane zero at gm/(2 pi 11.8 pF), gm
* the pass device's: pm_light at sf_hot, VIN 1.8 V was 49.8 deg without it and 48.8 deg with
* 9.8 pF (copies of the pm deck, buckets side by side), 48.6 deg as drawn (whole run, d10e47f).
* Eight units under the pass device, bottom plates on VOUT, which carries 200 pF anyway.
XCD0 VE VOUT sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2 $ 1.48 pF a unit, 11.8 pF in all
XCD1 VE VOUT sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
XCD2 VE VOUT sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
XCD3 VE VOUT sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
XCD4 VE VOUT sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
XCD5 VE VOUT sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
XCD6 VE VOUT sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
XCD7 VE VOUT sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2

* PASS DEVICE
* 52 fingers of 20 um (W 1040 um): at VIN 1.1 V, 5 mA, 0 C the gate needs 0.73 V at slow
* and 0.50 V at fs_cold, which the offset covers; at fast, 70 C, 0.5 mA it still needs
* 0.13 V of Vsg, so VE can turn it down from below its top at VIN - 0.1 V (the model bench's
* DC sweep of this device, clean-clone CI run on commit 3b49964)
* L 0.35 um: shortest lvt length, least gate charge for the pump
* 20 um fingers, not more of 5 um: every finger is a device of its own in the extracted netlist,
* and 52 in place of 208 take a fifth off the time of each regulator run (doc/ci-time.md)
* gate poly of a 20 um finger, contacted at one end: about 2.8 kohm (57 squares at the kit's
* 50 ohm/sq) over about 80 fF, an Elmore delay near 0.11 ns, a corner above 1 GHz, far above
* the loop's 2 MHz and the pump's 40 MHz (a hand estimate; extraction here is capacitance only)
* one row; every diffusion stripe 0.29 um wide as drawn: drain in 26, source in 27 (2 at the ends)
* n-well at VIN
XMP VOUT VG VIN VIN sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1040 nf=52
+ ad=150.8 pd=1055.08 as=156.6 ps=1095.66
.ends ldo_core
