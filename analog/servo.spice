* ============================================================================
* servo.spice  Symmetrical OTA for the replica servos
* ============================================================================
* OUT rises when INP > INN. Single high-impedance node at OUT, so the load
* capacitance (1 pF and the gate it drives) is the compensation.
.subckt servo INP INN OUT PB VDD VSS scale=1 lm=1
* lm lengthens the four PMOS and two NMOS mirror devices lm times at the same
* W/L (same inversion level, so the same swing at OUT): their r_ds, and the
* DC gain, rise with L. lm=1 is the unit servo of every loop but VF's.

* local NMOS bias, 0.5 uA from PB
XMB1  NBL PB  VDD VDD sky130_fd_pr__pfet_01v8_lvt W={2*scale} L=4 nf=1
+ ad={0.58*scale} as={0.58*scale} pd={2*(2*scale+0.29)} ps={2*(2*scale+0.29)}
XMB2  NBL NBL VSS VSS sky130_fd_pr__nfet_01v8 W={1*scale} L=4 nf=1
+ ad={0.29*scale} as={0.29*scale} pd={2*(1*scale+0.29)} ps={2*(1*scale+0.29)}

* tail, 0.5 uA
XMT   TAIL NBL VSS VSS sky130_fd_pr__nfet_01v8 W={1*scale} L=4 nf=1
+ ad={0.29*scale} as={0.29*scale} pd={2*(1*scale+0.29)} ps={2*(1*scale+0.29)}

* input pair, gm/ID 25
XMIN  DN  INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W={4*scale} L=1 nf=1
+ ad={1.16*scale} as={1.16*scale} pd={2*(4*scale+0.29)} ps={2*(4*scale+0.29)}
XMIP  DP  INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W={4*scale} L=1 nf=1
+ ad={1.16*scale} as={1.16*scale} pd={2*(4*scale+0.29)} ps={2*(4*scale+0.29)}

* PMOS diodes, 0.25 uA
XMDN  DN  DN  VDD VDD sky130_fd_pr__pfet_01v8_lvt W={2*scale*lm} L={2*lm} nf=1
+ ad={0.58*scale*lm} as={0.58*scale*lm} pd={2*(2*scale*lm+0.29)} ps={2*(2*scale*lm+0.29)}
XMDP  DP  DP  VDD VDD sky130_fd_pr__pfet_01v8_lvt W={2*scale*lm} L={2*lm} nf=1
+ ad={0.58*scale*lm} as={0.58*scale*lm} pd={2*(2*scale*lm+0.29)} ps={2*(2*scale*lm+0.29)}

* mirrors 1:2, 0.5 uA each
XMMN  X   DN  VDD VDD sky130_fd_pr__pfet_01v8_lvt W={4*scale*lm} L={2*lm} nf=2
+ ad={1.16*scale*lm} as={1.16*scale*lm} pd={2*(2*scale*lm+0.29)*2} ps={2*(2*scale*lm+0.29)*2}
XMMP  OUT DP  VDD VDD sky130_fd_pr__pfet_01v8_lvt W={4*scale*lm} L={2*lm} nf=2
+ ad={1.16*scale*lm} as={1.16*scale*lm} pd={2*(2*scale*lm+0.29)*2} ps={2*(2*scale*lm+0.29)*2}

* NMOS mirror to OUT
XMX   X   X   VSS VSS sky130_fd_pr__nfet_01v8 W={2*scale*lm} L={2*lm} nf=1
+ ad={0.58*scale*lm} as={0.58*scale*lm} pd={2*(2*scale*lm+0.29)} ps={2*(2*scale*lm+0.29)}
XMO   OUT X   VSS VSS sky130_fd_pr__nfet_01v8 W={2*scale*lm} L={2*lm} nf=1
+ ad={0.58*scale*lm} as={0.58*scale*lm} pd={2*(2*scale*lm+0.29)} ps={2*(2*scale*lm+0.29)}

* wire loads, estimated
Cw_nbl  NBL  VSS 2f
Cw_tail TAIL VSS 2f
Cw_dn   DN   VSS 2f
Cw_dp   DP   VSS 2f
Cw_x    X    VSS 3f
.ends servo
