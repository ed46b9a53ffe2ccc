* LOGIC CELLS
* nfet_01v8 at L 0.15; pfet_01v8_lvt at its shortest L 0.35 (|Vt| ~0.45 V keeps 1.1 V logic fast)
* junctions: single finger, 0.29 um diffusion beyond the gate per side

* INVERTER
.subckt pg_inv A Y VIN VSS wn=0.42 wp=0.84 lenn=0.15 lenp=0.35
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={lenn} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP Y A VIN VIN sky130_fd_pr__pfet_01v8_lvt w={wp} l={lenp} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends pg_inv

* NAND2
.subckt pg_nand2 A B Y VIN VSS wn=0.64 wp=0.84
XMNA Y A N1 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNB N1 B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMPA Y A VIN VIN sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPB Y B VIN VIN sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends pg_nand2

* NOR2
.subckt pg_nor2 A B Y VIN VSS wn=0.42 wp=1.68
XMNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMPA P1 A VIN VIN sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPB Y B P1 VIN sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends pg_nor2

* OAI21: Y = not((A1 or A2) and B)
.subckt pg_oai21 A1 A2 B Y VIN VSS
XMNA1 Y A1 N1 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ two in series
XMNA2 Y A2 N1 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
XMNB N1 B VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
XMPA1 P1 A1 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ two in series
XMPA2 Y A2 P1 VIN sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMPB Y B VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends pg_oai21

* TRANSMISSION GATE: on while C high
.subckt pg_tg A B C CB VIN VSS
XMN A C B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, drives one gate
XMP A CB B VIN sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends pg_tg

* CLOCKED INVERTER: drives Y while C high
.subckt pg_cinv A Y C CB VIN VSS
XMN1 Y C N1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak keeper
XMN2 N1 A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP1 Y CB P1 VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak keeper
XMP2 P1 A VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends pg_cinv

* D FLIP-FLOP, RISING EDGE, RESET TO 0 WHILE RB LOW
* master holds NAND(M, RB) so a reset released while CK is high keeps Q at 0
.subckt pg_dffr D CK RB Q QB VIN VSS
XCKN CK CKN VIN VSS pg_inv $ one local stage: CK itself is the true clock
XRST RB RST VIN VSS pg_inv
* master, open while CK low
XTM D M CKN CK VIN VSS pg_tg
XMB M RB MB VIN VSS pg_nand2
XFM MB M CK CKN VIN VSS pg_cinv
* slave, open while CK high
XTS MB S CK CKN VIN VSS pg_tg
XQ S RST Q VIN VSS pg_nor2 wn=0.64 wp=2 $ Q drives a slice, the next stage and the QB inverter
XFS Q S CKN CK VIN VSS pg_cinv
XQB Q QB VIN VSS pg_inv wn=0.84 wp=1.68 $ QB drives a slice and the next-state logic
Cw_m M VSS 0.5f $ wire load est.
Cw_s S VSS 0.5f $ wire load est.
Cw_ck CKN VSS 1f $ wire load est.
.ends pg_dffr

* CLOCK GATE: latch open while CK low, GCK = CK and latched EN
.subckt pg_icg CK CKB EN GCK VIN VSS
XTL EN L CKB CK VIN VSS pg_tg
XLB L LB VIN VSS pg_inv
XFL LB L CK CKB VIN VSS pg_cinv
XG CK L GN VIN VSS pg_nand2 wn=1 wp=1
XGCK GN GCK VIN VSS pg_inv wn=1 wp=2 $ drives four flops' clock inputs
Cw_l L VSS 0.5f $ wire load est.
.ends pg_icg

* NON-OVERLAP SLICE
* S = X and OE. Each phase's NAND waits for the other phase's output, taken at the loaded pin
* through an RC delay, so the gap holds whatever the pin's edge. The C is an nfet gate: above Vt
* (reached at 1.8 V before the next stage trips) it is ~3x its depletion value below Vt, which
* offsets the faster gates at 1.8 V. Gap 2.6 ns at ff 1.8 V 70 C, 6.6 ns at fs 1.1 V 0 C.
.subckt pg_slice X OE PH1 PH2 VIN VSS
XSB X OE SB VIN VSS pg_nand2
XS SB S VIN VSS pg_inv
* transfer phase
XA2 S F1 A2 VIN VSS pg_nand2 wn=1 wp=1.26 $ drives the 2 um driver
XD2 A2 O2 VIN VSS pg_inv wn=2 wp=5 $ 50 fF load: R_on ~0.4 ns of the edge at ss 1.1 V
XR2 O2 PH2 VSS sky130_fd_pr__res_high_po w=0.35 l=2.5 $ ~3 kohm: edges 0.3-1 ns over corners
* sample phase
XA1 SB F2 A1 VIN VSS pg_nand2
XD1 A1 O1 VIN VSS pg_inv wn=1 wp=2.5 $ 25 fF load
XR1 O1 PH1 VSS sky130_fd_pr__res_high_po w=0.35 l=4 $ ~4.7 kohm: edges 0.3-1 ns over corners
* delays, PH1 to F1 (inverted) and PH2 to F2 (inverted)
XE1A PH1 E1A VIN VSS pg_inv wn=0.84 wp=3 $ R_on well below the delay resistor
XR1D E1A E1R VSS sky130_fd_pr__res_high_po w=0.35 l=50 $ ~47 kohm, poly: little corner spread
XM1D VSS E1R VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 120 fF in inversion, ~40 fF depleted
XC1 A1 C1 VIN VSS pg_inv wn=0.42 wp=1.68 $ trips high: sees the command before the driver does
XK1 E1R C1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ empties 120 fF in ~0.1 ns; clears the delay once PH1 is commanded high: a pulse cut short still waits the full gap
XE1B E1R A1 E1B VIN VSS pg_nand2 wn=0.84 wp=0.64 $ A1 low (PH1 commanded) blocks PH2 at once
XE1C E1B F1 VIN VSS pg_inv wn=0.64 wp=1.5 $ drives the 1 um NAND
XE2A PH2 E2A VIN VSS pg_inv wn=0.84 wp=3
XR2D E2A E2R VSS sky130_fd_pr__res_high_po w=0.35 l=50 $ ~47 kohm
XM2D VSS E2R VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
XC2 A2 C2 VIN VSS pg_inv wn=0.42 wp=1.68
XK2 E2R C2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XE2B E2R A2 E2B VIN VSS pg_nand2 wn=0.84 wp=0.64
XE2C E2B F2 VIN VSS pg_inv wn=0.64 wp=1.5
Cw_a1 A1 VSS 1f $ wire load est.
Cw_a2 A2 VSS 1f $ wire load est.
Cw_o1 O1 VSS 1f $ wire load est.
Cw_o2 O2 VSS 1f $ wire load est.
Cw_ph1 PH1 VSS 2f $ wire load est. to the pin
Cw_ph2 PH2 VSS 2f $ wire load est. to the pin
.ends pg_slice

* PHASE GENERATOR
.subckt phase_gen VIN VSS CLK EN HOLD PH1_0 PH1_1 PH1_2 PH1_3 PH1_4 PH1_5 PH1_6 PH1_7
+ PH2_0 PH2_1 PH2_2 PH2_3 PH2_4 PH2_5 PH2_6 PH2_7
* INPUT BUFFERS
XCI1 CLK CLKN VIN VSS pg_inv wn=0.84 wp=1.68 $ drives five flops' clock pairs
XCI2 CLKN CLKP VIN VSS pg_inv wn=0.84 wp=1.68
XEI1 EN ENN VIN VSS pg_inv
XEI2 ENN ENI VIN VSS pg_inv
XHI1 HOLD HOLDN VIN VSS pg_inv
XHI2 HOLDN HOLDI VIN VSS pg_inv

* ENABLE SYNCHRONISER, on CLK falling edges (mid-way between counter edges)
XSE1 VIN CLKN ENI E1 E1B VIN VSS pg_dffr
XSE2 E1 CLKN ENI E2 E2B VIN VSS pg_dffr
XOE1 E2 OEN VIN VSS pg_inv
XOE2 OEN OE VIN VSS pg_inv wn=0.84 wp=1.68 $ eight slice gates
* counter released one clock after the outputs: the four slices that start in transfer get >= 1.5 periods
* and OE falls before any counter output moves when EN goes low
XSE3 OE CLKN OE E3 E3B VIN VSS pg_dffr
XRN1 E3 RUNN VIN VSS pg_inv
XRN2 RUNN RUN VIN VSS pg_inv wn=0.64 wp=1.26 $ four flop resets

* CLOCK GATE: HOLD taken on the CLK falling edge, latched while CLK low
XSH HOLDI CLKN ENI HS HSB VIN VSS pg_dffr
XICG CLKP CLKN HSB GCLK VIN VSS pg_icg

* SELF-CORRECTING JOHNSON COUNTER: D0 = not Q3, D1 = Q0 and (Q1 or not Q3), D2 = Q1, D3 = Q2
XF0 QB3 GCLK RUN Q0 QB0 VIN VSS pg_dffr
XD1 Q1 QB3 Q0 D1N VIN VSS pg_oai21
XD1I D1N D1 VIN VSS pg_inv
XF1 D1 GCLK RUN Q1 QB1 VIN VSS pg_dffr
XF2 Q1 GCLK RUN Q2 QB2 VIN VSS pg_dffr
XF3 Q2 GCLK RUN Q3 QB3 VIN VSS pg_dffr

* EIGHT SLICES: X_0..3 = Q0..Q3, X_4..7 = not Q0..not Q3
XP0 Q0 OE PH1_0 PH2_0 VIN VSS pg_slice
XP1 Q1 OE PH1_1 PH2_1 VIN VSS pg_slice
XP2 Q2 OE PH1_2 PH2_2 VIN VSS pg_slice
XP3 Q3 OE PH1_3 PH2_3 VIN VSS pg_slice
XP4 QB0 OE PH1_4 PH2_4 VIN VSS pg_slice
XP5 QB1 OE PH1_5 PH2_5 VIN VSS pg_slice
XP6 QB2 OE PH1_6 PH2_6 VIN VSS pg_slice
XP7 QB3 OE PH1_7 PH2_7 VIN VSS pg_slice

* WIRE LOADS
Cw_clkn CLKN VSS 4f $ wire load est., five flops
Cw_clkp CLKP VSS 2f $ wire load est.
Cw_gclk GCLK VSS 5f $ wire load est., four flops
Cw_oe OE VSS 12f $ wire load est., eight-slice bus
Cw_run RUN VSS 5f $ wire load est.
Cw_q0 Q0 VSS 2f $ wire load est.
Cw_q1 Q1 VSS 2f $ wire load est.
Cw_q2 Q2 VSS 2f $ wire load est.
Cw_q3 Q3 VSS 2f $ wire load est.
Cw_qb0 QB0 VSS 2f $ wire load est.
Cw_qb1 QB1 VSS 2f $ wire load est.
Cw_qb2 QB2 VSS 2f $ wire load est.
Cw_qb3 QB3 VSS 3f $ wire load est.
.ends phase_gen
