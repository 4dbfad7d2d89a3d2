* ============================================================================
* bias.spice  IBIAS mirrors for the NMOS and PMOS bias rails
* ============================================================================
.subckt bias IBIAS PB NB IREF VDD VSS

* The three eight-segment stacks are typed out by scripts/bias_stacks.py; the
* rest of the file is hand-written.

* NMOS reference, 1 uA unit: eight L=4 segments in series act as one W/L=2/4
* device with 61 times its area, for low flicker noise, yet keep the L of the
* L=4 mirrors it drives. W=15.3 puts NB within 1 mV of a single W=2 L=4 diode.
XMN0a NB    NB NBs1  VSS   sky130_fd_pr__nfet_01v8 W=15.3 L=4 nf=1 ad=4.437 as=4.437 pd=31.18 ps=31.18
XMN0b NBs1  NB NBs2  VSS   sky130_fd_pr__nfet_01v8 W=15.3 L=4 nf=1 ad=4.437 as=4.437 pd=31.18 ps=31.18
XMN0c NBs2  NB NBs3  VSS   sky130_fd_pr__nfet_01v8 W=15.3 L=4 nf=1 ad=4.437 as=4.437 pd=31.18 ps=31.18
XMN0d NBs3  NB NBs4  VSS   sky130_fd_pr__nfet_01v8 W=15.3 L=4 nf=1 ad=4.437 as=4.437 pd=31.18 ps=31.18
XMN0e NBs4  NB NBs5  VSS   sky130_fd_pr__nfet_01v8 W=15.3 L=4 nf=1 ad=4.437 as=4.437 pd=31.18 ps=31.18
XMN0f NBs5  NB NBs6  VSS   sky130_fd_pr__nfet_01v8 W=15.3 L=4 nf=1 ad=4.437 as=4.437 pd=31.18 ps=31.18
XMN0g NBs6  NB NBs7  VSS   sky130_fd_pr__nfet_01v8 W=15.3 L=4 nf=1 ad=4.437 as=4.437 pd=31.18 ps=31.18
XMN0h NBs7  NB VSS   VSS   sky130_fd_pr__nfet_01v8 W=15.3 L=4 nf=1 ad=4.437 as=4.437 pd=31.18 ps=31.18
* IBIAS enters at NB; the pin is the diode's drain
Rpin IBIAS NB sky130_fd_pr__res_generic_m1 W=0.5 L=1

* PMOS rail, 1 uA unit
XMN1a PB    NB PBs1  VSS   sky130_fd_pr__nfet_01v8 W=15.3 L=4 nf=1 ad=4.437 as=4.437 pd=31.18 ps=31.18
XMN1b PBs1  NB PBs2  VSS   sky130_fd_pr__nfet_01v8 W=15.3 L=4 nf=1 ad=4.437 as=4.437 pd=31.18 ps=31.18
XMN1c PBs2  NB PBs3  VSS   sky130_fd_pr__nfet_01v8 W=15.3 L=4 nf=1 ad=4.437 as=4.437 pd=31.18 ps=31.18
XMN1d PBs3  NB PBs4  VSS   sky130_fd_pr__nfet_01v8 W=15.3 L=4 nf=1 ad=4.437 as=4.437 pd=31.18 ps=31.18
XMN1e PBs4  NB PBs5  VSS   sky130_fd_pr__nfet_01v8 W=15.3 L=4 nf=1 ad=4.437 as=4.437 pd=31.18 ps=31.18
XMN1f PBs5  NB PBs6  VSS   sky130_fd_pr__nfet_01v8 W=15.3 L=4 nf=1 ad=4.437 as=4.437 pd=31.18 ps=31.18
XMN1g PBs6  NB PBs7  VSS   sky130_fd_pr__nfet_01v8 W=15.3 L=4 nf=1 ad=4.437 as=4.437 pd=31.18 ps=31.18
XMN1h PBs7  NB VSS   VSS   sky130_fd_pr__nfet_01v8 W=15.3 L=4 nf=1 ad=4.437 as=4.437 pd=31.18 ps=31.18
* same stack as the reference
XMP1a PB    PB PPs1  PPs1  sky130_fd_pr__pfet_01v8_lvt W=30.6 L=4 nf=1 ad=8.874 as=8.874 pd=61.78 ps=61.78
XMP1b PPs1  PB PPs2  PPs2  sky130_fd_pr__pfet_01v8_lvt W=30.6 L=4 nf=1 ad=8.874 as=8.874 pd=61.78 ps=61.78
XMP1c PPs2  PB PPs3  PPs3  sky130_fd_pr__pfet_01v8_lvt W=30.6 L=4 nf=1 ad=8.874 as=8.874 pd=61.78 ps=61.78
XMP1d PPs3  PB PPs4  PPs4  sky130_fd_pr__pfet_01v8_lvt W=30.6 L=4 nf=1 ad=8.874 as=8.874 pd=61.78 ps=61.78
XMP1e PPs4  PB PPs5  PPs5  sky130_fd_pr__pfet_01v8_lvt W=30.6 L=4 nf=1 ad=8.874 as=8.874 pd=61.78 ps=61.78
XMP1f PPs5  PB PPs6  PPs6  sky130_fd_pr__pfet_01v8_lvt W=30.6 L=4 nf=1 ad=8.874 as=8.874 pd=61.78 ps=61.78
XMP1g PPs6  PB PPs7  PPs7  sky130_fd_pr__pfet_01v8_lvt W=30.6 L=4 nf=1 ad=8.874 as=8.874 pd=61.78 ps=61.78
XMP1h PPs7  PB VDD   VDD   sky130_fd_pr__pfet_01v8_lvt W=30.6 L=4 nf=1 ad=8.874 as=8.874 pd=61.78 ps=61.78
* W/L 4/4 as eight segments, each in its own well tied to its source; W=30.6
* puts PB within 1 mV of a single W=4 L=4 diode

* replica photocurrent, quarter of the unit
XMN2 IREF NB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* wire loads, estimated
Cw_nb NB VSS 5f
Cw_pb PB VSS 5f
Cw_iref IREF VSS 2f
.ends bias
