* ============================================================================
* vr_generator.spice  FE level to VR: transfer unit, then a linear low-pass
* ============================================================================
* Scaled devices keep their finger width and scale nf. The replica uses the
* transfer unit alone (its bypass would short the low-pass); the main block
* is the transfer unit and the low-pass.
.subckt vr_generator FE VR RSTB PB NB VDD VSS scale=1
Xtr FE B PB NB VDD VSS vr_transfer scale={scale}
Xlp B VR RSTB PB NB VDD VSS vr_lowpass
.ends vr_generator

* ----------------------------------------------------------------------------
* Transfer unit: FE to B, a diode voltage of the VR-gated device's type
* ----------------------------------------------------------------------------
.subckt vr_transfer FE B PB NB VDD VSS scale=1

* Operating points at tt, 10 nA / 1 uA / 10 uA of photocurrent.
* first inversion, lightly degenerated: 1.0 / 3.5 / 5.1 uA, so the slope of B
* against FE rises with light where the stage's own VR slope falls
XN1 A FE S1 VSS sky130_fd_pr__nfet_01v8_lvt W={2.8*scale} L=2 nf={4*scale}
+ ad={0.812*scale} as={0.812*scale} pd={7.92*scale} ps={7.92*scale}
XRS S1 VSS VSS sky130_fd_pr__res_high_po_0p35 l={(22/scale-0.96)/0.995}
* 22 kOhm source resistor, 0.96 kOhm end resistance taken out
XP1 A A VDD VDD sky130_fd_pr__pfet_01v8_lvt W={16*scale} L=4 nf={4*scale}
+ ad={4.64*scale} as={4.64*scale} pd={34.32*scale} ps={34.32*scale}
* L=4 for low flicker noise

* second inversion, mirror times two into an NMOS diode
XP2 B A VDD VDD sky130_fd_pr__pfet_01v8_lvt W={32*scale} L=4 nf={8*scale}
+ ad={9.28*scale} as={9.28*scale} pd={68.64*scale} ps={68.64*scale}
XN2 B B VSS VSS sky130_fd_pr__nfet_01v8 W={4.5*scale} L=8 nf={5*scale}
+ ad={1.305*scale} as={1.305*scale} pd={11.9*scale} ps={11.9*scale}
* the VR-gated device's finger (0.9 um) and L, so that its triode
* conductance follows this diode's current; 5.5 / 10.6 / 13.6 uA, B at
* 0.85 / 0.97 / 1.04 V, 0.69 to 0.86 V of B per V of FE
XPS B PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W={12*scale} L=4 nf={8*scale}
+ ad={3.48*scale} as={3.48*scale} pd={28.64*scale} ps={28.64*scale}
* segment source, 3.5 uA from PB, holds the diode in strong inversion at low
* light so that the VR-gated device stays in triode

* wire loads, estimated
Cw_a  A  VSS 2f
Cw_s1 S1 VSS 2f
Cw_b  B  VSS 3f
.ends vr_transfer

* ----------------------------------------------------------------------------
* Low-pass B to VR: two weak-inversion pass devices whose gates follow B
* ----------------------------------------------------------------------------
* The PMOS pass conducts more as B falls below VR, the NMOS pass as B rises
* above it: the current grows with the step either way, so VR never slews.
* Each pass device sees the V_GS of its own diode at B, so its current is a
* fixed fraction of that diode's bias current from IBIAS. Diodes and pass
* devices sit in wells tied to B (the NMOS in a p-well in deep n-well): no
* body effect, so G and GN stay 0.1 V inside the rails at 1.62 V.
.subckt vr_lowpass B VR RSTB PB NB VDD VSS

* PMOS side: diode from B to G, sink from NB
XPD G G B B sky130_fd_pr__pfet_01v8_lvt W=96 L=0.5 nf=24
+ ad=27.84 as=27.84 pd=205.92 ps=205.92
XND G NB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=16 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
* 59 nA sink; G 0.13 V below B
XPRA VR G PM B sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XPRB PM G B B sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
* two L=20 in series (the kit's longest bin), about 24 GOhm at rest

* NMOS side: diode from GN to B, source from PB
XNDN GN GN B B sky130_fd_pr__nfet_01v8_lvt W=96 L=0.5 nf=24
+ ad=27.84 as=27.84 pd=205.92 ps=205.92
XPSN GN PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=16 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
* 27 nA source; GN 0.22 V above B
XNRA VR GN NM B sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XNRB NM GN B B sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
* about 4.4 GOhm at rest; with the PMOS pair, 3.7 GOhm and a 1.7 Hz pole

XC VR VSS sky130_fd_pr__cap_mim_m3_1 W=110 L=110
* 24 pF of MIM

* bypass while RSTB is low
XPB VR RSTB B VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads, estimated
Cw_g  G  VSS 2f
Cw_gn GN VSS 2f
Cw_pm PM VSS 1f
Cw_nm NM VSS 1f
.ends vr_lowpass
