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
XP1 A A VDD VDD sky130_fd_pr__pfet_01v8_lvt W={16*scale} L=4 nf={4*scale}
+ ad={4.64*scale} as={4.64*scale} pd={34.32*scale} ps={34.32*scale}
* L=4 for low flicker noise, W/L as at L=1

* second inversion, mirror times two into an NMOS diode
XP2 B A VDD VDD sky130_fd_pr__pfet_01v8_lvt W={32*scale} L=4 nf={8*scale}
+ ad={9.28*scale} as={9.28*scale} pd={68.64*scale} ps={68.64*scale}
XN2 B B VSS VSS sky130_fd_pr__nfet_01v8 W={6.8*scale} L=16 nf={8*scale}
+ ad={1.972*scale} as={1.972*scale} pd={18.24*scale} ps={18.24*scale}
* same type as the VR-gated device; L=16 for low flicker noise, W set so that
* VR stays within 3 mV of the L=8 diode's from 10 nA to 10 uA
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
