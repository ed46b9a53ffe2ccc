.subckt offset_ref VIN VSS EN VR VAIN RDY
* ENABLE
XMENP ENB EN VIN VIN sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMENN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMOFFP P EN VIN VIN sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror off
XMOFFX X1 ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMOFFPF PF EN VIN VIN sky130_fd_pr__pfet_01v8_lvt W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ empties CF, so a restart after a short disable starts like the first; L 1: little leakage through RF into MP1's gate

* THRESHOLD LOOP
* M1 sets VA = Vgs at about 0.2 uA; MPA drives 1.7 uA into the string, so VR is a fixed fraction of Vgs.
* M1 and the diode MX share MP1's current, and M2 returns about 1.35x MX's share as the loop current.
* MP1 sees the mirror gate through RF/CF: its positive path must stay slower than the negative
* one through A, or the loop rings at a few MHz.
XMP P P VIN VIN sky130_fd_pr__pfet_01v8_lvt W=16 L=4 nf=4 ad=4.64 as=4.64 pd=18.32 ps=26.32 $ 0.6 uA; 4x4 um fingers for matching (lvt Avt 11 mV um)
XMP1 X1 PF VIN VIN sky130_fd_pr__pfet_01v8_lvt W=16 L=4 nf=4 ad=4.64 as=4.64 pd=18.32 ps=26.32 $ MP1/MP sets M1's share
XRF P PF VSS sky130_fd_pr__res_high_po w=0.35 l=200 $ 200 kohm
XCF PF VIN sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF: 200 ns, 4x the pole at A
XMPA A P VIN VIN sky130_fd_pr__pfet_01v8_lvt W=32 L=4 nf=8 ad=9.28 as=9.28 pd=36.64 ps=44.64 $ 1.7 uA into the string
XM1 X1 A VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ threshold device, 0.2 uA, L 4 for low DIBL
XMX X1 X1 VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 nf=4 ad=2.32 as=2.32 pd=10.32 ps=14.32 $ takes the other 0.8 uA
XM2 N2 X1 VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=2 nf=6 ad=3.48 as=3.48 pd=15.48 ps=19.48 $ 1.5x MX, 1.35x at its lower drain voltage
XMC2 P X1 N2 VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5 nf=4 ad=4.64 as=4.64 pd=18.32 ps=26.32 $ gate X1, lvt, wide: holds M2 drain at 0.10-0.13 V whatever VIN
XRA A T VSS sky130_fd_pr__res_high_po w=0.35 l=249.1 $ with MPD's current, VR = 0.21 VA = 0.135 V typical (A = 0.075)
XRB T VSS VSS sky130_fd_pr__res_high_po w=0.35 l=50.9 $ RA + RB kept at 300 um: same loop current

* START-UP
XMSUP S ENB SU VIN sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small: little kick from ENB onto S
XMSUP2 SU VSS SU2 VIN sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, two in series: 0.1 to 0.6 uA
XMSUP3 SU2 VSS VIN VIN sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSEN S A VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 16x M1 density: S low once VA is up
XMSOFF S ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMKICK P S VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ opens the mirror: 2-10 uA
XMKICKF PF S VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ and MP1 past its filter

* VR BUFFER
* flipped follower with a matched level shift: MD lifts the tap by Vgs, M3 brings it back
XMPD D P VIN VIN sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=2 ad=2.32 as=2.32 pd=9.16 ps=17.16 $ 0.3 uA into the tap; MPD/MPA sets k
XMD D D T VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ lvt, weak inversion: MPD keeps 0.25 V at 1.1 V
XMPC XR P VIN VIN sky130_fd_pr__pfet_01v8_lvt W=32 L=4 nf=8 ad=9.28 as=9.28 pd=36.64 ps=44.64 $ 4x MPD: follower bias
XM3 XR D OR VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=2 nf=4 ad=11.6 as=11.6 pd=42.32 ps=62.32 $ 4x MD at 4x current
XM4 OR XR VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shunt sink, Vgs ~0.65 V keeps M3 saturated
XM5 VIN D OR VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ class AB source, 0.3 uA idle
XRIR OR VR VSS sky130_fd_pr__res_high_po w=0.35 l=0.8 $ 1.8 kohm isolates the decap from the loop; the pump's buckets return up to 10 uA
XMOFFR XR ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMOFFVR VR ENB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VAIN DIVIDER AND BUFFER
XMSW VT ENB VIN VIN sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=2 ad=2.32 as=2.32 pd=9.16 ps=17.16 $ < 0.2% of the divider
XRTOP VT TA VSS sky130_fd_pr__res_high_po w=0.35 l=397.1 $ 445 kohm in all: 4 uA at 1.8 V
XRBOT TA VSS VSS sky130_fd_pr__res_high_po w=0.35 l=60.6 $ ratio 0.129 = A + 0.054 for the drawn pump's loss at the top of VE, with heads, switch and buffer
XMPD2 D2 P VIN VIN sky130_fd_pr__pfet_01v8_lvt W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.15 uA into the tap
XMPS NS P VIN VIN sky130_fd_pr__pfet_01v8_lvt W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twin of MPD2
XMNS NS NS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ W 4: weak inversion
XMSK TA NS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ takes MPD2's current back out; TA sits at 0.12 to 0.19 V, above the 55 mV it was sized for
XMD2 D2 D2 TA VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1/8 of M32
XMPC2 XA P VIN VIN sky130_fd_pr__pfet_01v8_lvt W=32 L=4 nf=8 ad=9.28 as=9.28 pd=36.64 ps=44.64
XM32 XA D2 OA VSS sky130_fd_pr__nfet_01v8_lvt W=25.6 L=2 nf=8 ad=7.424 as=7.424 pd=29.31 ps=37.31 $ 6.4x MD2 at 8x current: cancels its DIBL offset
XM42 OA XA VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM52 VIN D2 OA VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ class AB source, 0.4 uA idle
XRIA OA VAIN VSS sky130_fd_pr__res_high_po w=0.35 l=0.8 $ 1.8 kohm: l = 4 shifted VAIN by 8 mV under the pump
XMOFFA XA ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMOFFVA VAIN ENB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* READY
* RDY releases the error amplifier's output and the pass gate. Released at EN, the amplifier
* brought VOUT up within 0.3 us, before VR had settled and while VAIN still lagged under the
* buckets' first charge, so the offset was short and VOUT overshot. A copy of the mirror charges
* CT only once the threshold loop runs, so RDY cannot come before the reference does. After a
* short disable VOUT still holds most of its charge and reaches 0.8 V sooner after RDY than from
* a cold start, so the wait must outlast VR's restart peak (about 0.5 us after EN at fast, 1.8 V).
XMPT TM P VIN VIN sky130_fd_pr__pfet_01v8_lvt W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.15 uA like MPD2, more while the kick holds P low
XCT TM VSS sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5 $ 0.18 pF: RDY 0.29 us after EN at fast, 1.8 V and 0.74 us at slow, 1.1 V (reference alone); at 0.12 pF (0.18 and 0.60 us) VOUT overshot 22 mV after a 50 ns disable at fast, 1.8 V, 0.5 mA, with the OTA and CF mends; 0.24 pF left VOUT 35 mV low at 3.2 us at slow, 1.1 V while RDY still started the OTA's bias
XMTR TM ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ empties CT while disabled
* The inverter trips near VIN/2, but the mirror's current (the kick's above all) grows faster with
* VIN, so at one corner the wait shrinks as VIN rises; across corners the mirror's current sets it,
* and the slow corner at 1.1 V waits longest (XCT's figures). CT ends at VIN: no static current.
XMRP RN TM VIN VIN sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 1: little current while CT passes the trip point
XMRN RN TM VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 1 like XMRP, for the same small crowbar current
XMRIP RDY RN VIN VIN sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the OTA's RDY inputs (XMPULL, W 16 L 1, about 0.15 pF) and the core's XMOFF
XMRIN RDY RN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds RDY low while disabled and during the wait

* DECOUPLING
XCR1 VR VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCR2 VR VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCR3 VR VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCR4 VR VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCR5 VR VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCR6 VR VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCA1 VAIN VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCA2 VAIN VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCA3 VAIN VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCA4 VAIN VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCA5 VAIN VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCA6 VAIN VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35

* WIRE LOADS
Cw_p P VSS 15f $ wire load est.: mirror gate bus
Cw_pf PF VSS 3f $ wire load est.
Cw_n2 N2 VSS 2f $ wire load est.
Cw_ns NS VSS 2f $ wire load est.
Cw_x1 X1 VSS 3f $ wire load est.
Cw_a A VSS 5f $ wire load est.: string head and gates
Cw_string T VSS 10f $ wire load est.: 300 um poly serpentine over field
Cw_divider TA VSS 12f $ wire load est.: 460 um poly serpentine over field
Cw_t T VSS 3f $ wire load est.
Cw_s S VSS 2f $ wire load est.
Cw_su SU VSS 2f $ wire load est.
Cw_su2 SU2 VSS 1f $ wire load est.
Cw_d D VSS 4f $ wire load est.
Cw_xr XR VSS 3f $ wire load est.
Cw_or OR VSS 5f $ wire load est.
Cw_vr VR VSS 40f $ wire load est.: decap array and pin
Cw_vt VT VSS 3f $ wire load est.
Cw_ta TA VSS 4f $ wire load est.
Cw_d2 D2 VSS 4f $ wire load est.
Cw_xa XA VSS 3f $ wire load est.
Cw_oa OA VSS 5f $ wire load est.
Cw_vain VAIN VSS 40f $ wire load est.: decap array and pin
Cw_enb ENB VSS 3f $ wire load est.
Cw_tm TM VSS 3f $ wire load est.
Cw_rn RN VSS 2f $ wire load est.
.ends offset_ref
