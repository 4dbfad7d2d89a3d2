* ============================================================================
* bias.spice  IBIAS mirrors for the NMOS and PMOS bias rails
* ============================================================================
.subckt bias IBIAS PB NB IREF VDD VSS

* The series-segment stacks are typed out by scripts/bias_stacks.py; the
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

* replica photocurrent, a quarter of the unit: 32 of the reference's segments
* in series (one narrow W=0.5 device read -9 % at tt, -26 % at ss_cold)
XMN2_1 IREF  NB IRs1  VSS   sky130_fd_pr__nfet_01v8 W=15.3 L=4 nf=1 ad=4.437 as=4.437 pd=31.18 ps=31.18
XMN2_2 IRs1  NB IRs2  VSS   sky130_fd_pr__nfet_01v8 W=15.3 L=4 nf=1 ad=4.437 as=4.437 pd=31.18 ps=31.18
XMN2_3 IRs2  NB IRs3  VSS   sky130_fd_pr__nfet_01v8 W=15.3 L=4 nf=1 ad=4.437 as=4.437 pd=31.18 ps=31.18
XMN2_4 IRs3  NB IRs4  VSS   sky130_fd_pr__nfet_01v8 W=15.3 L=4 nf=1 ad=4.437 as=4.437 pd=31.18 ps=31.18
XMN2_5 IRs4  NB IRs5  VSS   sky130_fd_pr__nfet_01v8 W=15.3 L=4 nf=1 ad=4.437 as=4.437 pd=31.18 ps=31.18
XMN2_6 IRs5  NB IRs6  VSS   sky130_fd_pr__nfet_01v8 W=15.3 L=4 nf=1 ad=4.437 as=4.437 pd=31.18 ps=31.18
XMN2_7 IRs6  NB IRs7  VSS   sky130_fd_pr__nfet_01v8 W=15.3 L=4 nf=1 ad=4.437 as=4.437 pd=31.18 ps=31.18
XMN2_8 IRs7  NB IRs8  VSS   sky130_fd_pr__nfet_01v8 W=15.3 L=4 nf=1 ad=4.437 as=4.437 pd=31.18 ps=31.18
XMN2_9 IRs8  NB IRs9  VSS   sky130_fd_pr__nfet_01v8 W=15.3 L=4 nf=1 ad=4.437 as=4.437 pd=31.18 ps=31.18
XMN2_10 IRs9  NB IRs10 VSS   sky130_fd_pr__nfet_01v8 W=15.3 L=4 nf=1 ad=4.437 as=4.437 pd=31.18 ps=31.18
XMN2_11 IRs10 NB IRs11 VSS   sky130_fd_pr__nfet_01v8 W=15.3 L=4 nf=1 ad=4.437 as=4.437 pd=31.18 ps=31.18
XMN2_12 IRs11 NB IRs12 VSS   sky130_fd_pr__nfet_01v8 W=15.3 L=4 nf=1 ad=4.437 as=4.437 pd=31.18 ps=31.18
XMN2_13 IRs12 NB IRs13 VSS   sky130_fd_pr__nfet_01v8 W=15.3 L=4 nf=1 ad=4.437 as=4.437 pd=31.18 ps=31.18
XMN2_14 IRs13 NB IRs14 VSS   sky130_fd_pr__nfet_01v8 W=15.3 L=4 nf=1 ad=4.437 as=4.437 pd=31.18 ps=31.18
XMN2_15 IRs14 NB IRs15 VSS   sky130_fd_pr__nfet_01v8 W=15.3 L=4 nf=1 ad=4.437 as=4.437 pd=31.18 ps=31.18
XMN2_16 IRs15 NB IRs16 VSS   sky130_fd_pr__nfet_01v8 W=15.3 L=4 nf=1 ad=4.437 as=4.437 pd=31.18 ps=31.18
XMN2_17 IRs16 NB IRs17 VSS   sky130_fd_pr__nfet_01v8 W=15.3 L=4 nf=1 ad=4.437 as=4.437 pd=31.18 ps=31.18
XMN2_18 IRs17 NB IRs18 VSS   sky130_fd_pr__nfet_01v8 W=15.3 L=4 nf=1 ad=4.437 as=4.437 pd=31.18 ps=31.18
XMN2_19 IRs18 NB IRs19 VSS   sky130_fd_pr__nfet_01v8 W=15.3 L=4 nf=1 ad=4.437 as=4.437 pd=31.18 ps=31.18
XMN2_20 IRs19 NB IRs20 VSS   sky130_fd_pr__nfet_01v8 W=15.3 L=4 nf=1 ad=4.437 as=4.437 pd=31.18 ps=31.18
XMN2_21 IRs20 NB IRs21 VSS   sky130_fd_pr__nfet_01v8 W=15.3 L=4 nf=1 ad=4.437 as=4.437 pd=31.18 ps=31.18
XMN2_22 IRs21 NB IRs22 VSS   sky130_fd_pr__nfet_01v8 W=15.3 L=4 nf=1 ad=4.437 as=4.437 pd=31.18 ps=31.18
XMN2_23 IRs22 NB IRs23 VSS   sky130_fd_pr__nfet_01v8 W=15.3 L=4 nf=1 ad=4.437 as=4.437 pd=31.18 ps=31.18
XMN2_24 IRs23 NB IRs24 VSS   sky130_fd_pr__nfet_01v8 W=15.3 L=4 nf=1 ad=4.437 as=4.437 pd=31.18 ps=31.18
XMN2_25 IRs24 NB IRs25 VSS   sky130_fd_pr__nfet_01v8 W=15.3 L=4 nf=1 ad=4.437 as=4.437 pd=31.18 ps=31.18
XMN2_26 IRs25 NB IRs26 VSS   sky130_fd_pr__nfet_01v8 W=15.3 L=4 nf=1 ad=4.437 as=4.437 pd=31.18 ps=31.18
XMN2_27 IRs26 NB IRs27 VSS   sky130_fd_pr__nfet_01v8 W=15.3 L=4 nf=1 ad=4.437 as=4.437 pd=31.18 ps=31.18
XMN2_28 IRs27 NB IRs28 VSS   sky130_fd_pr__nfet_01v8 W=15.3 L=4 nf=1 ad=4.437 as=4.437 pd=31.18 ps=31.18
XMN2_29 IRs28 NB IRs29 VSS   sky130_fd_pr__nfet_01v8 W=15.3 L=4 nf=1 ad=4.437 as=4.437 pd=31.18 ps=31.18
XMN2_30 IRs29 NB IRs30 VSS   sky130_fd_pr__nfet_01v8 W=15.3 L=4 nf=1 ad=4.437 as=4.437 pd=31.18 ps=31.18
XMN2_31 IRs30 NB IRs31 VSS   sky130_fd_pr__nfet_01v8 W=15.3 L=4 nf=1 ad=4.437 as=4.437 pd=31.18 ps=31.18
XMN2_32 IRs31 NB VSS   VSS   sky130_fd_pr__nfet_01v8 W=15.3 L=4 nf=1 ad=4.437 as=4.437 pd=31.18 ps=31.18

* wire loads, estimated
Cw_nb NB VSS 5f
Cw_pb PB VSS 5f
Cw_iref IREF VSS 2f
.ends bias
