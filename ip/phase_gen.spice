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

* AOI21: Y = not((A1 and A2) or B)
.subckt pg_aoi21 A1 A2 B Y VIN VSS
XMNA1 Y A1 N1 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ two in series
XMNA2 N1 A2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
XMNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPA1 P1 A1 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ in series with B
XMPA2 P1 A2 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMPB Y B P1 VIN sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.487 as=0.487 pd=3.94 ps=3.94
.ends pg_aoi21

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

* D FLIP-FLOP, RISING EDGE OF CK, RESET TO 0 WHILE RB LOW (RST = not RB)
* clock pair and reset pair come from shared buffers: no local inverters
* master holds NAND(M, RB) so a reset released while CK is high still holds Q at 0
.subckt pg_dffr D CK CKB RB RST Q VIN VSS
* master, open while CK low
XTM D M CKB CK VIN VSS pg_tg
XMB M RB MB VIN VSS pg_nand2
XFM MB M CK CKB VIN VSS pg_cinv
* slave, open while CK high
XTS MB S CK CKB VIN VSS pg_tg
XQ S RST Q VIN VSS pg_nor2 wn=0.64 wp=2 $ Q drives a pair, the next stage and a QB inverter
XFS Q S CKB CK VIN VSS pg_cinv
Cw_m M VSS 0.5f $ wire load est.
Cw_s S VSS 0.5f $ wire load est.
.ends pg_dffr

* CLOCK GATE: latch open while CK low, GCK = CK and latched EN, GCKB = not GCK
.subckt pg_icg CK CKB EN GCK GCKB VIN VSS
XTL EN L CKB CK VIN VSS pg_tg
XLB L LB VIN VSS pg_inv
XFL LB L CK CKB VIN VSS pg_cinv
XG CK L GCKB VIN VSS pg_nand2 wn=1.26 wp=1.26 $ four flops' complement clock and the GCK inverter
XGCK GCKB GCK VIN VSS pg_inv wn=1 wp=2 $ four flops' clock inputs
Cw_l L VSS 0.5f $ wire load est.
.ends pg_icg

* NON-OVERLAP PAIR FOR ONE COUNTER BIT
* A = Q and not FB, B = not Q and not FA; FA, FB: "A (B) high within one delay", poly R into a
* pfet gate capacitor to VIN (~3x larger once the node is more than |Vt| below VIN, which
* offsets the faster gates at 1.8 V: the node falls to the NOR's low trip point).
* A drives PH2 of slice k and PH1 of slice k+4, B drives PH1 of slice k and PH2 of slice k+4.
* PB (not P) gates every PH2 low, ENP1 (not N) lets PH1 fall: P and N are a pair of their own.
.subckt pg_pair Q QB PB ENP1 PH2A PH1A PH2B PH1B VIN VSS
* A side
XAR QB FB AR VIN VSS pg_nor2 wn=0.64 wp=2.5 $ light load: trips on the slow RC ramp
XAN AR AN VIN VSS pg_inv wn=2 wp=4 $ regenerates; drives a 10 um pfet and a PH1 driver
XRA AR FA VSS sky130_fd_pr__res_high_po w=0.35 l=80 $ ~73 kohm, poly: little corner spread
XCA VIN FA VIN VIN sky130_fd_pr__pfet_01v8_lvt w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ ~120 fF inverted, ~40 fF depleted
XDA2 PB AN OA2 VIN VSS pg_nor2 wn=2 wp=10 $ PH2 = A and P; two 10 um in series: 50 fF load
XRA2 OA2 PH2A VSS sky130_fd_pr__res_high_po w=0.35 l=2.2 $ ~2.7 kohm: edges 0.3-1 ns over corners
XDA1 AN ENP1 OA1 VIN VSS pg_nand2 wn=1.4 wp=2.5 $ PH1 = A or N; 25 fF load
XRA1 OA1 PH1A VSS sky130_fd_pr__res_high_po w=0.35 l=3.5 $ ~4.2 kohm: edges 0.3-1 ns over corners
* B side
XBR Q FA BR VIN VSS pg_nor2 wn=0.64 wp=2.5
XBN BR BN VIN VSS pg_inv wn=2 wp=4
XRB BR FB VSS sky130_fd_pr__res_high_po w=0.35 l=80 $ ~73 kohm
XCB VIN FB VIN VIN sky130_fd_pr__pfet_01v8_lvt w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
XDB2 PB BN OB2 VIN VSS pg_nor2 wn=2 wp=10
XRB2 OB2 PH2B VSS sky130_fd_pr__res_high_po w=0.35 l=2.2 $ ~2.7 kohm
XDB1 BN ENP1 OB1 VIN VSS pg_nand2 wn=1.4 wp=2.5
XRB1 OB1 PH1B VSS sky130_fd_pr__res_high_po w=0.35 l=3.5 $ ~4.2 kohm
Cw_ar AR VSS 0.5f $ wire load est.
Cw_an AN VSS 2f $ wire load est.
Cw_br BR VSS 0.5f $ wire load est.
Cw_bn BN VSS 2f $ wire load est.
Cw_fa FA VSS 1f $ wire load est.
Cw_fb FB VSS 1f $ wire load est.
Cw_oa2 OA2 VSS 1f $ wire load est.
Cw_oa1 OA1 VSS 1f $ wire load est.
Cw_ob2 OB2 VSS 1f $ wire load est.
Cw_ob1 OB1 VSS 1f $ wire load est.
Cw_ph2a PH2A VSS 2f $ wire load est. to the pin
Cw_ph1a PH1A VSS 2f $ wire load est. to the pin
Cw_ph2b PH2B VSS 2f $ wire load est. to the pin
Cw_ph1b PH1B VSS 2f $ wire load est. to the pin
.ends pg_pair

* PHASE GENERATOR
.subckt phase_gen VIN VSS CLK EN HOLD PH1_0 PH1_1 PH1_2 PH1_3 PH1_4 PH1_5 PH1_6 PH1_7
+ PH2_0 PH2_1 PH2_2 PH2_3 PH2_4 PH2_5 PH2_6 PH2_7
* INPUT BUFFERS
XCI1 CLK CLKN VIN VSS pg_inv wn=0.84 wp=1.68 $ two flops and the gate latch
XCI2 CLKN CLKP VIN VSS pg_inv wn=0.84 wp=1.68
XEI1 EN ENN VIN VSS pg_inv
XEI2 ENN ENI VIN VSS pg_inv
XHI1 HOLD HOLDN VIN VSS pg_inv

* ENABLE SYNCHRONISER, on CLK falling edges (mid-way between counter edges)
XSE1 VIN CLKN CLKP ENI ENN E1 VIN VSS pg_dffr
XSE2 E1 CLKN CLKP ENI ENN OE VIN VSS pg_dffr
XOEI OE OEN VIN VSS pg_inv

* ENABLE PAIR: ENP1 rises with OE, P one delay later; P falls with OE, ENP1 one delay later
* ENDLY: "ENP1 high for one delay", cleared while N high; PLOW: "P low for one delay", cleared while P high
XPN OE ENDLY PNS VIN VSS pg_nand2 wn=0.84 wp=0.64 $ trip like the pairs' delay inputs
XPI PNS P VIN VSS pg_inv wn=1 wp=2
XPB P PB VIN VSS pg_inv wn=3 wp=6 $ eight 10 um pfet gates, ~250 fF
XR1D ENP1 ENDLY VSS sky130_fd_pr__res_high_po w=0.35 l=50 $ ~46 kohm
XC1D VSS ENDLY VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
XK1D ENDLY N VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ empties 120 fF in ~0.1 ns
XEPS OEN PLOW ENPS VIN VSS pg_nand2 wn=0.84 wp=0.64
XNI ENPS N VIN VSS pg_inv wn=0.84 wp=1.68 $ four flop resets and the ENP1 buffer
XEP1 N ENP1 VIN VSS pg_inv wn=2 wp=4 $ eight PH1 drivers, four flop resets
XR2D PB PLOW VSS sky130_fd_pr__res_high_po w=0.35 l=50 $ ~46 kohm
XC2D VSS PLOW VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
XK2D PLOW P VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a P pulse cut short still waits the full delay

* CLOCK GATE: HOLD latched while CLK low
XICG CLKP CLKN HOLDN GCLK GCLKB VIN VSS pg_icg

* SELF-CORRECTING JOHNSON COUNTER: D0 = not Q3, D1 = Q0 and (Q1 or not Q3), D2 = Q1, D3 = Q2
* reset by ENP1: the counter moves only once every PH1 is enabled, and holds until every PH1 is high again
XF0 QB3 GCLK GCLKB ENP1 N Q0 VIN VSS pg_dffr
XD1 QB1 Q3 QB0 D1 VIN VSS pg_aoi21
XF1 D1 GCLK GCLKB ENP1 N Q1 VIN VSS pg_dffr
XF2 Q1 GCLK GCLKB ENP1 N Q2 VIN VSS pg_dffr
XF3 Q2 GCLK GCLKB ENP1 N Q3 VIN VSS pg_dffr
XQB0 Q0 QB0 VIN VSS pg_inv wn=0.84 wp=1.68 $ QB drives a pair and the next-state logic
XQB1 Q1 QB1 VIN VSS pg_inv wn=0.84 wp=1.68
XQB2 Q2 QB2 VIN VSS pg_inv wn=0.84 wp=1.68
XQB3 Q3 QB3 VIN VSS pg_inv wn=0.84 wp=1.68

* FOUR PAIRS: slice k follows Qk, slice k+4 follows not Qk
XP0 Q0 QB0 PB ENP1 PH2_0 PH1_4 PH2_4 PH1_0 VIN VSS pg_pair
XP1 Q1 QB1 PB ENP1 PH2_1 PH1_5 PH2_5 PH1_1 VIN VSS pg_pair
XP2 Q2 QB2 PB ENP1 PH2_2 PH1_6 PH2_6 PH1_2 VIN VSS pg_pair
XP3 Q3 QB3 PB ENP1 PH2_3 PH1_7 PH2_7 PH1_3 VIN VSS pg_pair

* WIRE LOADS
Cw_clkn CLKN VSS 3f $ wire load est., two flops and the latch
Cw_clkp CLKP VSS 3f $ wire load est.
Cw_gclk GCLK VSS 5f $ wire load est., four flops
Cw_gclkb GCLKB VSS 5f $ wire load est., four flops
Cw_pb PB VSS 12f $ wire load est., eight-driver bus
Cw_enp1 ENP1 VSS 12f $ wire load est., eight drivers and four resets
Cw_n N VSS 5f $ wire load est.
Cw_endly ENDLY VSS 1f $ wire load est.
Cw_plow PLOW VSS 1f $ wire load est.
Cw_q0 Q0 VSS 2f $ wire load est.
Cw_q1 Q1 VSS 2f $ wire load est.
Cw_q2 Q2 VSS 2f $ wire load est.
Cw_q3 Q3 VSS 2f $ wire load est.
Cw_qb0 QB0 VSS 2f $ wire load est.
Cw_qb1 QB1 VSS 2f $ wire load est.
Cw_qb2 QB2 VSS 2f $ wire load est.
Cw_qb3 QB3 VSS 3f $ wire load est.
.ends phase_gen
