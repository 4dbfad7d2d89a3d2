* ============================================================================
* vr_generator.spice  FE level to VR transfer unit and low-pass
* ============================================================================
* Scaled devices keep their finger width and scale nf.
.subckt vr_generator FE VR RSTB PB NB VDD VSS scale=1

* first inversion, degenerated to keep VR near linear in FE
XN1 A FE S1 VSS sky130_fd_pr__nfet_01v8_lvt W={2.8*scale} L=2 nf={4*scale}
+ ad={0.812*scale} as={0.812*scale} pd={7.92*scale} ps={7.92*scale}
XRS S1 VSS VSS sky130_fd_pr__res_high_po_0p35 l={(70/scale-0.96)/0.995}
* 70 kOhm source resistor
XP1 A A VDD VDD sky130_fd_pr__pfet_01v8_lvt W={4*scale} L=1 nf={4*scale}
+ ad={1.16*scale} as={1.16*scale} pd={10.32*scale} ps={10.32*scale}

* second inversion, mirror times two into an NMOS diode
XP2 B A VDD VDD sky130_fd_pr__pfet_01v8_lvt W={8*scale} L=1 nf={8*scale}
+ ad={2.32*scale} as={2.32*scale} pd={20.64*scale} ps={20.64*scale}
XN2 B B VSS VSS sky130_fd_pr__nfet_01v8 W={3.6*scale} L=8 nf={4*scale}
+ ad={1.044*scale} as={1.044*scale} pd={9.52*scale} ps={9.52*scale}
* same type as the VR-gated device
XPS B PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W={6*scale} L=4 nf={4*scale}
+ ad={1.74*scale} as={1.74*scale} pd={14.32*scale} ps={14.32*scale}
* segment source, 1.5 uA, holds VR at low light

* low-pass: weak-inversion pass device, gate biased by a diode at B
XPD G G B VDD sky130_fd_pr__pfet_01v8_lvt W={20*scale} L=0.5 nf={4*scale}
+ ad={5.8*scale} as={5.8*scale} pd={42.32*scale} ps={42.32*scale}
XND G NB VSS VSS sky130_fd_pr__nfet_01v8 W={1.68*scale} L=16 nf={4*scale}
+ ad={0.4872*scale} as={0.4872*scale} pd={5.68*scale} ps={5.68*scale}
* diode bias, tens of nA
XPR VR G B VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
* pass device, about 1.5 GOhm
XC VR VSS sky130_fd_pr__cap_mim_m3_1 W={110*sqrt(scale)} L={110*sqrt(scale)}
* 25 pF at full scale

* bypass while RSTB is low
XPB VR RSTB B VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads, estimated
Cw_a  A  VSS 2f
Cw_s1 S1 VSS 2f
Cw_b  B  VSS 3f
Cw_g  G  VSS 2f
.ends vr_generator
