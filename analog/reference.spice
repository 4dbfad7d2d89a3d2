* ============================================================================
* reference.spice  Replica chain at the trim point and its two servos
* ============================================================================
.subckt reference IREF REF VC VDG PL VF PB NB RSTB VDD VSS

* replica chain at 1 uA equivalent, low-pass bypassed. Only the front end
* runs at quarter scale. The flicker noise of the other replica stages reaches
* the main chain through the two servos, so they run at full scale or above:
* at quarter scale their noise was twice the main stages' own.
Xfe   IREF FE FE PB VDD VSS front_end scale=0.25
Xcond FE CO VC VDG PB NB VDD VSS conditioning scale=2
Xvr   FE VR PB NB VDD VSS vr_transfer scale=1
Xgain CO VR OUTR PL VF VDD VSS adaptive_gain scale=2

* rail and fixed gate, tied to VDD as in the first cut
Rvc VC VDD sky130_fd_pr__res_generic_m1 W=2 L=1
* VF: a 1 uA unit from PB into a diode of the degeneration's finger and L,
* so VF (0.75 V at tt) is set by IBIAS and the NMOS, not by VDD
XPVF VF PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XNVF VF VF VSS VSS sky130_fd_pr__nfet_01v8 W=1.8 L=8 nf=2
+ ad=0.522 as=0.522 pd=4.76 ps=4.76

* twice the main DAC at code 16
Xdac1  VSS OUTR PB VDD VSS dac_unit
Xdac2  VSS OUTR PB VDD VSS dac_unit
Xdac3  VSS OUTR PB VDD VSS dac_unit
Xdac4  VSS OUTR PB VDD VSS dac_unit
Xdac5  VSS OUTR PB VDD VSS dac_unit
Xdac6  VSS OUTR PB VDD VSS dac_unit
Xdac7  VSS OUTR PB VDD VSS dac_unit
Xdac8  VSS OUTR PB VDD VSS dac_unit
Xdac9  VSS OUTR PB VDD VSS dac_unit
Xdac10 VSS OUTR PB VDD VSS dac_unit
Xdac11 VSS OUTR PB VDD VSS dac_unit
Xdac12 VSS OUTR PB VDD VSS dac_unit
Xdac13 VSS OUTR PB VDD VSS dac_unit
Xdac14 VSS OUTR PB VDD VSS dac_unit
Xdac15 VSS OUTR PB VDD VSS dac_unit
Xdac16 VSS OUTR PB VDD VSS dac_unit
Xdac17 VSS OUTR PB VDD VSS dac_unit
Xdac18 VSS OUTR PB VDD VSS dac_unit
Xdac19 VSS OUTR PB VDD VSS dac_unit
Xdac20 VSS OUTR PB VDD VSS dac_unit
Xdac21 VSS OUTR PB VDD VSS dac_unit
Xdac22 VSS OUTR PB VDD VSS dac_unit
Xdac23 VSS OUTR PB VDD VSS dac_unit
Xdac24 VSS OUTR PB VDD VSS dac_unit
Xdac25 VSS OUTR PB VDD VSS dac_unit
Xdac26 VSS OUTR PB VDD VSS dac_unit
Xdac27 VSS OUTR PB VDD VSS dac_unit
Xdac28 VSS OUTR PB VDD VSS dac_unit
Xdac29 VSS OUTR PB VDD VSS dac_unit
Xdac30 VSS OUTR PB VDD VSS dac_unit
Xdac31 VSS OUTR PB VDD VSS dac_unit
Xdac32 VSS OUTR PB VDD VSS dac_unit

* VDG target: 0.75 uA from PB into a copy of the conditioning load, then
* a copy of its follower. CO matches CT when the replica input carries
* its 0.75 uA design current, whatever the resistor and PMOS corners.
XPT  XT PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=4 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
XRT  XT VSS VSS sky130_fd_pr__res_high_po_0p35 l={(92.48-0.96)/0.995}
XPF  VSS XT CT CT sky130_fd_pr__pfet_01v8_lvt W=1.8 L=2 nf=2
+ ad=0.522 as=0.522 pd=4.76 ps=4.76
XPFS CT PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=4
+ ad=1.16 as=1.16 pd=10.32 ps=10.32

* servos: VDG rises when the replica carries too much current, PL rises
* when the replica output sits above REF
Xsvdg CO   CT  VDG PB VDD VSS servo
Xsvpl OUTR REF PL  PB VDD VSS servo
XCdg  VDG VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22
* PL's capacitance goes to VDD, so that PL follows a supply ripple and the
* load's V_SG stays put; the main and replica load gates (about 15 pF, mostly
* to their sources on VDD) make PL the loop's dominant node.
XCpl  PL  VDD sky130_fd_pr__cap_mim_m3_1 W=22 L=22
* Miller capacitor across the replica stage: the PL node becomes dominant,
* since the stage's own gain of about 40 put the loop's crossing above the
* output pole with the shunt capacitor alone.
XCm   PL  OUTR sky130_fd_pr__cap_mim_m3_1 W=28 L=28

* wire loads, estimated
Cw_fe   FE   VSS 3f
Cw_co   CO   VSS 3f
Cw_vr   VR   VSS 2f
Cw_outr OUTR VSS 3f
Cw_xt   XT   VSS 2f
Cw_ct   CT   VSS 2f
.ends reference
