* ============================================================================
* dac_unit.spice  Steered PMOS unit current source of the trim DAC
* ============================================================================
* The source is eight W=4 L=4 devices in series, the PB diode's own size and
* model bin, so the unit tracks its 1 uA at every corner (118 nA at tt). Eight,
* not nine, for an LSB of 15 to 25 mV on R_out's 137 to 199 kOhm over the
* crossings.
* The source never turns off: EN_N steers its current to OUT (EN_N low) or to
* VSS (EN_N high). A source switched off let its stack fall to Vds = 0, and
* its channels' charge, drawn from PB at each code step, moved PB by 6 to 9 mV;
* PB, shared with the chip, recovers with a 5 us time constant (the gates of
* both DACs and the rail sources on its 1 uA diode) and took OUT with it.
* scale is kept for the common port list only: a smaller DAC uses fewer units.
.subckt dac_unit EN_N OUT PB VDD VSS scale=1

* unit source, series stack of eight
XMS0 S1 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS1 S2 PB S1 VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS2 S3 PB S2 VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS3 S4 PB S3 VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS4 S5 PB S4 VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS5 S6 PB S5 VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS6 S7 PB S6 VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS7 X PB S7 VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* steering pair on one gate, no inverter: the PMOS passes the current to OUT
* while EN_N is low; the NMOS takes it to VSS while EN_N is high, so the stack
* stays in saturation with X at 0 V or at OUT. Minimum width at L=0.5 for low
* leakage when off (36 pA to OUT at code 0, ff_hot) and little channel charge.
XMW OUT EN_N X VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMD X EN_N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* wire loads, estimated
Cw_s1 S1 VSS 1f
Cw_s2 S2 VSS 1f
Cw_s3 S3 VSS 1f
Cw_s4 S4 VSS 1f
Cw_s5 S5 VSS 1f
Cw_s6 S6 VSS 1f
Cw_s7 S7 VSS 1f
Cw_x X VSS 2f
.ends dac_unit
