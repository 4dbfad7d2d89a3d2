* ============================================================================
* bias.spice  IBIAS mirrors for the NMOS and PMOS bias rails
* ============================================================================
.subckt bias IBIAS PB NB IREF VDD VSS

* NMOS reference, 1 uA unit
XMN0 NB NB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* IBIAS enters at NB; the pin is the diode's drain
Rpin IBIAS NB sky130_fd_pr__res_generic_m1 W=0.5 L=1

* PMOS rail, 1 uA unit
XMN1 PB NB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1 PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* replica photocurrent, quarter of the unit
XMN2 IREF NB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* wire loads, estimated
Cw_nb NB VSS 5f
Cw_pb PB VSS 5f
Cw_iref IREF VSS 2f
.ends bias
