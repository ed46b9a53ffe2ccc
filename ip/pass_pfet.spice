.subckt pass_pfet VIN G VOUT
* PASS DEVICE
* 260 fingers of 5 um (W 1300 um): at VIN 1.1 V, 5 mA, 0 C, Vsd 0.3 V exceeds Vsg - |Vt| by 0.057 V (fs) and 0.10 V (ss)
* 1200 um gave 0.045 V at fs
* L 0.35 um: shortest lvt length, least gate charge for the pump
* drain in the 130 inner stripes (0.58 um shared), source in 129 inner and 2 end stripes (0.29 um)
* n-well at VIN
XM1 VOUT G VIN VIN sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1300 nf=260
+ ad=377 pd=1450.8 as=377 ps=1460.8
* STRAPS
Cw_g G 0 60f $ wire load est.: gate poly fingers and strap
Cw_vout VOUT 0 250f $ wire load est.: drain strap and bus to the output pin
Cw_vin VIN 0 250f $ wire load est.: source strap and supply bus
.ends pass_pfet
