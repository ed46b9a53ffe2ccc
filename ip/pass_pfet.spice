.subckt pass_pfet VIN G VOUT
* PASS DEVICE
* 64 fingers of 5 um (W 320 um): at VIN 1.1 V, 5 mA, 0 C the gate needs 0.96 V at slow,
* which only the offset reaches (A = 0.23); at fast, 70 C, 0.5 mA it needs 0.29 V of Vsg
* L 0.35 um: shortest lvt length, least gate charge for the pump
* drain in the 32 inner stripes (0.58 um shared), source in 31 inner and 2 end stripes (0.29 um)
* n-well at VIN
XM1 VOUT G VIN VIN sky130_fd_pr__pfet_01v8_lvt L=0.35 W=320 nf=64
+ ad=92.8 pd=357.12 as=92.8 ps=367.12
* STRAPS
Cw_g G 0 20f $ wire load est.: gate poly fingers and strap
Cw_vout VOUT 0 200f $ wire load est.: drain strap and bus to the output pin
Cw_vin VIN 0 200f $ wire load est.: source strap and supply bus
.ends pass_pfet
