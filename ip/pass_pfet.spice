.subckt pass_pfet VIN G VOUT
* PASS DEVICE
* 208 fingers of 5 um (W 1040 um): at VIN 1.1 V, 5 mA, 0 C the gate needs 0.72 V at slow
* and 0.49 V at fs_cold, which the offset covers; at fast, 70 C, 0.5 mA it still needs
* 0.12 V of Vsg, so VE can turn it down from below its top at VIN - 0.1 V
* L 0.35 um: shortest lvt length, least gate charge for the pump
* drain in the 104 inner stripes (0.58 um shared), source in 103 inner and 2 end stripes (0.29 um)
* n-well at VIN
XM1 VOUT G VIN VIN sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1040 nf=208
+ ad=301.6 pd=1160.64 as=301.6 ps=1170.64
* STRAPS
Cw_g G 0 50f $ wire load est.: gate poly fingers and strap
Cw_vout VOUT 0 200f $ wire load est.: drain strap and bus to the output pin
Cw_vin VIN 0 200f $ wire load est.: source strap and supply bus
.ends pass_pfet
