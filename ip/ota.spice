.subckt ota VIN VSS EN RDY INP INN OUT CC

* ENABLE
XMENP ENB EN VIN VIN sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter, lvt for VIN 1.1 V
XMENN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* BETA MULTIPLIER
XMB1 vbn vbn VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ tail density, weak to moderate inversion
XMB2 vbp vbn rsource VSS sky130_fd_pr__nfet_01v8 L=1 W=40 nf=8 ad=11.6 as=11.6 pd=44.64 ps=54.64 $ K = 8: dVgs = n Ut ln 8 across RB, ~75 mV against Vt mismatch
XRB rsource VSS VSS sky130_fd_pr__res_high_po w=0.35 l=50.7 $ gm ~ 1/R; 2/3 of L 76 for 1.5x the current, since the drawn pump's switched load takes up to 16 uA from OUT at VIN 1.8 V
XMB3 bias3 vbp VIN VIN sky130_fd_pr__pfet_01v8_lvt L=2 W=14 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ long, matched to XMB4
XMB3C vbn vbpc bias3 VIN sky130_fd_pr__pfet_01v8_lvt L=1 W=13 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ cascoded, so VIN barely moves the bias
XMB4 bias4 vbp VIN VIN sky130_fd_pr__pfet_01v8_lvt L=2 W=14 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMB4C vbp vbpc bias4 VIN sky130_fd_pr__pfet_01v8_lvt L=1 W=13 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ wide-swing diode

* START-UP
* start rises with VIN or EN while vbn is low and pulls vbp and vbpc down; the running bias pulls it low.
XMSP start ENB VIN VIN sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, < 1 uA
XMSN start vbn VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ beats XMSP by > 5x once biased
XMSE start ENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ held low while disabled
XMST vbp start VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kick
XMSTC vbpc start VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ opens the bias cascodes
* XMSV also lifts start while vbp sits near VSS, which vbn alone does not show: in the starved state
* (bias cascodes nearly off, XMB2 in triode, vbn 0.49 V) vbp falls to 0.1 V. At the running bias
* VIN - vbp is one unit Vsg and XMSV, an uncascoded copy of XMB4, passes about a quarter of the
* unit current against XMSN's four units; starved, it has ~1 V of Vsg and outruns XMSN, so start
* rises and XMSTC opens the cascodes: that state is no longer an equilibrium.
XMSV start vbp VIN VIN sky130_fd_pr__pfet_01v8_lvt L=2 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1/7 of XMB4 at its L: 0.3 to 0.45 uA running (full VDS), 5 to 12 uA with vbp at 0.1 V

* CASCODE BIAS
XRP VIN pcsource VSS sky130_fd_pr__res_high_po w=0.35 l=123.3 $ ~0.2 V of headroom under each bias cascode; scaled with XRB
XMPCD vbpc vbpc pcsource VIN sky130_fd_pr__pfet_01v8_lvt L=1 W=13 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ cascode density at the unit current
XMPCS vbpc vbn VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* INPUT PAIR AND TAIL
* Each input is split 3:1. The small quarter drives a PMOS diode whose x2.7 mirror is the
* folding source of the other side, so its signal returns multiplied and adds to the main part.
XMINPA foldm INP tail VSS sky130_fd_pr__nfet_01v8 L=1 W=300 nf=30 ad=87 as=87 pd=317.4 ps=337.4 $ weak inversion, gm/Id ~ 23, area for offset
XMINPB diodeo INP tail VSS sky130_fd_pr__nfet_01v8 L=1 W=100 nf=10 ad=29 as=29 pd=105.8 ps=125.8
XMINNA foldo INN tail VSS sky130_fd_pr__nfet_01v8 L=1 W=300 nf=30 ad=87 as=87 pd=317.4 ps=337.4
XMINNB diodem INN tail VSS sky130_fd_pr__nfet_01v8 L=1 W=100 nf=10 ad=29 as=29 pd=105.8 ps=125.8
XMTAIL tail vbn VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=320 nf=64 ad=92.8 as=92.8 pd=357.12 ps=367.12 $ 64 x XMB1, Vdsat ~ 0.1 V under the pair at ss 0 C

* RECYCLING FOLDING SOURCES
XMDM diodem diodem VIN VIN sky130_fd_pr__pfet_01v8_lvt L=1 W=55 nf=10 ad=15.95 as=15.95 pd=60.8 ps=71.8 $ 10 fingers of 5.5 um, mirror 27; plain diode: its mirror sits one Vsg down too
XMPM foldm diodem VIN VIN sky130_fd_pr__pfet_01v8_lvt L=1 W=148.5 nf=27 ad=43.07 as=43.07 pd=164.16 ps=175.16 $ 2.7 x XMDM: 0.07 of a side short of the main device
XMDO diodeo diodeo VIN VIN sky130_fd_pr__pfet_01v8_lvt L=1 W=55 nf=10 ad=15.95 as=15.95 pd=60.8 ps=71.8
XMPO foldo diodeo VIN VIN sky130_fd_pr__pfet_01v8_lvt L=1 W=148.5 nf=27 ad=43.07 as=43.07 pd=164.16 ps=175.16

* DEFICIT DIODES
* Each folding node takes the rest of its main device's current from a PMOS diode: the
* difference of two large currents, so the output branch carries little standing current.
XMFM foldm foldm VIN VIN sky130_fd_pr__pfet_01v8_lvt L=1 W=55 nf=10 ad=15.95 as=15.95 pd=60.8 ps=71.8 $ ~2.5 uA, weak inversion; L 1 keeps the mirror pole high
XMFO foldo foldo VIN VIN sky130_fd_pr__pfet_01v8_lvt L=1 W=55 nf=10 ad=15.95 as=15.95 pd=60.8 ps=71.8

* OUTPUT BRANCH
* A single PMOS to VIN: OUT stays linear to VIN - 0.1 V, where a cascoded stack cannot.
XMUP OUT foldm VIN VIN sky130_fd_pr__pfet_01v8_lvt L=1 W=82.5 nf=15 ad=23.93 as=23.93 pd=91.2 ps=101.2 $ 1.5 x XMFM: gm gain 1.5, low standing current
XMFOM pdrive foldo VIN VIN sky130_fd_pr__pfet_01v8_lvt L=1 W=55 nf=10 ad=15.95 as=15.95 pd=60.8 ps=71.8 $ 1 x XMFO, turns the other side over
XMND pdrive pdrive VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=20 nf=4 ad=5.8 as=5.8 pd=22.32 ps=32.32 $ low density, low Vdsat at OUT
XMDN OUT pdrive VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=30 nf=6 ad=8.7 as=8.7 pd=33.48 ps=43.48 $ 1.5 x XMND, long for output resistance

* OUTPUT CLAMPS
* Low clamp only: a source follower from a fixed reference conducts exponentially in its source
* voltage (slope 1/Ut), so the full overload is taken above 0.1 V. No high clamp: one that takes
* the overload at VIN - 0.04 V leaks tens of uS at VIN - 0.1 V. The reference does not move in
* overload, so the transfer curve does not fold back.
XMCLR clampx vbp VIN VIN sky130_fd_pr__pfet_01v8_lvt L=2 W=14 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ the unit current
XMCLRC vclamp vbpc clampx VIN sky130_fd_pr__pfet_01v8_lvt L=1 W=13 ad=3.77 as=3.77 pd=26.58 ps=26.58
XRCL vclamp clampd VSS sky130_fd_pr__res_high_po w=0.35 l=180 $ clamp gate a PTAT step above a Vgs; scaled with XRB
XMCLD clampd clampd VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ L 2 pair with XMCLN for matching
XMCLN VIN vclamp OUT VSS sky130_fd_pr__nfet_01v8 L=2 W=80 nf=8 ad=23.2 as=23.2 pd=84.64 ps=104.64 $ low clamp, >= 0.1 V under the full 1.5 x tail overload

* DISABLE
XMOFFP vbp EN VIN VIN sky130_fd_pr__pfet_01v8_lvt L=1 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ L 1: at L 0.35 it leaked 0.16 uA into vbp at fs, 70 C
XMOFFC vbpc EN VIN VIN sky130_fd_pr__pfet_01v8_lvt L=1 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ L 1: at L 0.35 its 0.19 uA into vbpc lifted the cascode gate; with XMOFFP, the bias fell 17% at fs, 70 C
XMOFFN vbn ENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMOFFM foldm EN VIN VIN sky130_fd_pr__pfet_01v8_lvt L=1 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ output branch off; L 1 against leakage into the folding node
XMOFFO foldo EN VIN VIN sky130_fd_pr__pfet_01v8_lvt L=1 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMOFFL vclamp ENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* OUTPUT HOLD
* EN runs the bias, so it has settled when RDY comes; until RDY the output branch is off and OUT
* sits at VIN. Enabled by RDY, the bias's start-up overshoot (vbn 0.73 V against 0.56 V) turned
* the output's pull-down fully on and dropped VE by 0.3 V in 20 ns, and VOUT jumped by 0.25 V.
XMRDP RDYB RDY VIN VIN sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter, lvt for VIN 1.1 V
XMRDN RDYB RDY VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMOFFD pdrive RDYB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pull-down off until RDY; W 2: at W 0.5 the bias start-up's current through XMFOM lifted pdrive to 0.8 V and VE fell 0.1 V before RDY (fast, 1.1 V)
XMPULL OUT RDY VIN VIN sky130_fd_pr__pfet_01v8_lvt L=1 W=16 nf=4 ad=4.64 as=4.64 pd=18.32 ps=26.32 $ OUT to VIN, pass device off until RDY; W 16: at W 4 VE fell with VOUT through C_c while disabled and VOUT overshot 44 mV after a 50 ns disable (fast, 1.8 V), at W 12 15 mV (fast, 1.1 V); at W 40 VE rose so fast at the disable that VOUT rose 42 mV (slow, 1.8 V); L 1: 2/0.35 leaked 0.4 uA and 0.43 uS at OUT at fs, 70 C

* MILLER CAPACITOR
* 34 x 38 um x 38 um, ~100 pF: gm/(2 pi Cc) ~ 2.8 MHz at typical (ota_gain bench), which the held loop carries with
* the nulling resistor below; a larger C_c slows the VOUT ramp at enable (C_c times the output current)
* top plate on OUT, bottom plate on CCI, which the nulling resistor ties to CC
XCC OUT CCI sky130_fd_pr__cap_mim_m3_1 w=38 l=38 m=34 mf=34 $ 34 unit cells of 38 um in one array; mf scales the kit's mismatch to the array
* Nulling resistor: puts the zero of C_c at 1/(2 pi C_c (RZ - 1/gm_pass)), about 7 MHz, and lifts
* the held loop's light-load margin at VIN 1.8 V, sf_hot, from 42 to 59 deg (pm bench). CZ shorts
* RZ above 1/(2 pi RZ CZ), about 18 MHz, so that C_c still holds VE against the pump's 40 MHz
* entry kicks: ripple 3.6 mV there, against 6.9 mV with RZ alone and 3.1 mV with neither.
XRZ CCI CC VSS sky130_fd_pr__res_high_po w=5.7 l=4 $ 300 ohm at typical, 262 at fast, 335 at slow
XCZ CCI CC sky130_fd_pr__cap_mim_m3_1 w=122 l=122 $ 30 pF

* WIRE LOADS
Cw_cc CCI VSS 1.5p $ wire load est.: C_c bottom plates and strap
Cw_cz CC VSS 0.6p $ wire load est.: CZ bottom plate, 2%
Cw_out OUT VSS 150f $ wire load est.: top plate strap and route to the pump
Cw_vbp vbp VSS 20f $ wire load est.
Cw_vbn vbn VSS 15f $ wire load est.
Cw_vbpc vbpc VSS 10f $ wire load est.
Cw_pdrive pdrive VSS 5f $ wire load est.
Cw_tail tail VSS 10f $ wire load est.
Cw_foldm foldm VSS 10f $ wire load est.
Cw_foldo foldo VSS 10f $ wire load est.
Cw_diodem diodem VSS 10f $ wire load est.
Cw_diodeo diodeo VSS 10f $ wire load est.
Cw_start start VSS 3f $ wire load est.
Cw_vclamp vclamp VSS 5f $ wire load est.
Cw_enb ENB VSS 3f $ wire load est.
Cw_rdyb RDYB VSS 3f $ wire load est.
Cw_inp INP VSS 10f $ wire load est.
Cw_inn INN VSS 10f $ wire load est.
.ends ota
