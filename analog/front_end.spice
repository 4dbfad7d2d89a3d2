* ============================================================================
* front_end.spice  Photodiode transimpedance front end
* ============================================================================
.subckt front_end IN FE FB PB VDD VSS scale=1

* amplifier
XM1   FE  IN  VSS VSS sky130_fd_pr__nfet_01v8_lvt W={160*scale} L=1 nf=16
+ ad={46.4*scale} as={46.4*scale} pd={2*(10*scale+0.29)*16} ps={2*(10*scale+0.29)*16}
* gm/ID 25 at 6 to 9.5 uA, IN 0.34 to 0.45 V

* load, 10 uA from PB
XMP1  FE  PB  VDD VDD sky130_fd_pr__pfet_01v8_lvt W={40*scale} L=4 nf=10
+ ad={11.6*scale} as={11.6*scale} pd={2*(4*scale+0.29)*10} ps={2*(4*scale+0.29)*10}
* ten PB units

* shunt diodes, FE to VSS
XMD1  FE  FE  SH  SH  sky130_fd_pr__nfet_01v8_lvt W={200*scale} L=0.5 nf=20
+ ad={58*scale} as={58*scale} pd={2*(10*scale+0.29)*20} ps={2*(10*scale+0.29)*20}
* body to source, deep n-well
XMD2  SH  SH  VSS VSS sky130_fd_pr__nfet_01v8_lvt W={100*scale} L=1 nf=10
+ ad={29*scale} as={29*scale} pd={2*(10*scale+0.29)*10} ps={2*(10*scale+0.29)*10}
* 0.2 uA at 10 nA, 3.5 uA at 10 uA
* The stack copies M1 plus Mfb, so its conductance grows as the square root of
* the photocurrent: the loop gain falls from about 40 at 10 nA to about 3.3 at
* 10 uA, where the input pole meets the FE pole. A diode or resistor to VDD
* would do the opposite, weakening as FE rises with light.

* feedback device
XMFB  VDD FB  IN  IN  sky130_fd_pr__nfet_01v8_lvt W={400*scale} L=0.5 nf=40
+ ad={116*scale} as={116*scale} pd={2*(10*scale+0.29)*40} ps={2*(10*scale+0.29)*40}
* body to source, deep n-well; 2.5 nA/um at 1 uA keeps FE(1 uA) under 0.8 V at ss, 0 C

* wire loads, estimated
Cw_fe FE  VSS 5f
Cw_sh SH  VSS 2f
.ends front_end
