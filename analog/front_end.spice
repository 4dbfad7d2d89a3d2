* ============================================================================
* front_end.spice  Photodiode transimpedance front end
* ============================================================================
* scale multiplies the finger count only; every finger keeps its width, so a
* replica at scale=0.25 sits in the main devices' model bins.
.subckt front_end IN FE FB PB VDD VSS scale=1

* amplifier
XM1   FE  IN  VSS VSS sky130_fd_pr__nfet_01v8_lvt W={160*scale} L=1 nf={16*scale}
+ ad={46.4*scale} as={46.4*scale} pd={2*(10+0.29)*16*scale} ps={2*(10+0.29)*16*scale}
* gm/ID 25 at 6 to 9.5 uA, IN 0.34 to 0.45 V

* load, 10 uA from PB
XMP1  FE  PB  VDD VDD sky130_fd_pr__pfet_01v8_lvt W={40*scale} L=4 nf={12*scale}
+ ad={11.6*scale} as={11.6*scale} pd={2*(40/12+0.29)*12*scale} ps={2*(40/12+0.29)*12*scale}
* ten PB units of width as twelve 3.33 um fingers (the PB unit's 3 to 5 um
* bin), so that the quarter-scale replica has a whole count of three

* shunt diodes, FE to VSS
XMD1  FE  FE  SH  SH  sky130_fd_pr__nfet_01v8_lvt W={200*scale} L=0.5 nf={20*scale}
+ ad={58*scale} as={58*scale} pd={2*(10+0.29)*20*scale} ps={2*(10+0.29)*20*scale}
* body to source, deep n-well
XMD2  SH  SH  VSS VSS sky130_fd_pr__nfet_01v8_lvt W={100*scale} L=1 nf={8*scale}
+ ad={29*scale} as={29*scale} pd={2*(12.5+0.29)*8*scale} ps={2*(12.5+0.29)*8*scale}
* eight 12.5 um fingers (the 10 um fingers' bin), a whole count at quarter scale
* 0.2 uA at 10 nA, 3.5 uA at 10 uA
* The stack copies M1 plus Mfb, so its conductance grows as the square root of
* the photocurrent: the loop gain falls from about 43 at 10 nA to about 3.4 at
* 10 uA, where the input pole meets the FE pole. A diode or resistor to VDD
* would do the opposite, weakening as FE rises with light.

* feedback device
XMFB  VDD FB  IN  IN  sky130_fd_pr__nfet_01v8_lvt W={400*scale} L=0.5 nf={40*scale}
+ ad={116*scale} as={116*scale} pd={2*(10+0.29)*40*scale} ps={2*(10+0.29)*40*scale}
* body to source, deep n-well; 2.5 nA/um at 1 uA keeps FE(1 uA) under 0.8 V at ss, 0 C

* wire loads, estimated
Cw_fe FE  VSS 5f
Cw_sh SH  VSS 2f
.ends front_end
