* ============================================================================
* trim_dac.spice  5-bit binary PMOS current DAC onto OUT
* ============================================================================
* Typed out by scripts/trim_dac_netlist.py.
.subckt trim_dac D0 D1 D2 D3 D4 OUT PB VDD VSS scale=1

* code inversion, one inverter a bit; EN_N low steers a unit's current to OUT
XMP0 EN0 D0 VDD VDD sky130_fd_pr__pfet_01v8 W={0.84*scale} L=0.15 nf=1 ad={0.29*0.84*scale} as={0.29*0.84*scale} pd={2*(0.84*scale+0.29)*1} ps={2*(0.84*scale+0.29)*1}
XMN0 EN0 D0 VSS VSS sky130_fd_pr__nfet_01v8 W={0.42*scale} L=0.15 nf=1 ad={0.29*0.42*scale} as={0.29*0.42*scale} pd={2*(0.42*scale+0.29)*1} ps={2*(0.42*scale+0.29)*1}
XMP1 EN1 D1 VDD VDD sky130_fd_pr__pfet_01v8 W={0.84*scale} L=0.15 nf=1 ad={0.29*0.84*scale} as={0.29*0.84*scale} pd={2*(0.84*scale+0.29)*1} ps={2*(0.84*scale+0.29)*1}
XMN1 EN1 D1 VSS VSS sky130_fd_pr__nfet_01v8 W={0.42*scale} L=0.15 nf=1 ad={0.29*0.42*scale} as={0.29*0.42*scale} pd={2*(0.42*scale+0.29)*1} ps={2*(0.42*scale+0.29)*1}
XMP2 EN2 D2 VDD VDD sky130_fd_pr__pfet_01v8 W={0.84*scale} L=0.15 nf=1 ad={0.29*0.84*scale} as={0.29*0.84*scale} pd={2*(0.84*scale+0.29)*1} ps={2*(0.84*scale+0.29)*1}
XMN2 EN2 D2 VSS VSS sky130_fd_pr__nfet_01v8 W={0.42*scale} L=0.15 nf=1 ad={0.29*0.42*scale} as={0.29*0.42*scale} pd={2*(0.42*scale+0.29)*1} ps={2*(0.42*scale+0.29)*1}
XMP3 EN3 D3 VDD VDD sky130_fd_pr__pfet_01v8 W={0.84*scale} L=0.15 nf=1 ad={0.29*0.84*scale} as={0.29*0.84*scale} pd={2*(0.84*scale+0.29)*1} ps={2*(0.84*scale+0.29)*1}
XMN3 EN3 D3 VSS VSS sky130_fd_pr__nfet_01v8 W={0.42*scale} L=0.15 nf=1 ad={0.29*0.42*scale} as={0.29*0.42*scale} pd={2*(0.42*scale+0.29)*1} ps={2*(0.42*scale+0.29)*1}
XMP4 EN4 D4 VDD VDD sky130_fd_pr__pfet_01v8 W={0.84*scale} L=0.15 nf=1 ad={0.29*0.84*scale} as={0.29*0.84*scale} pd={2*(0.84*scale+0.29)*1} ps={2*(0.84*scale+0.29)*1}
XMN4 EN4 D4 VSS VSS sky130_fd_pr__nfet_01v8 W={0.42*scale} L=0.15 nf=1 ad={0.29*0.42*scale} as={0.29*0.42*scale} pd={2*(0.42*scale+0.29)*1} ps={2*(0.42*scale+0.29)*1}

* D0: 1 unit
XU0_0 EN0 OUT PB VDD VSS dac_unit scale={scale}

* D1: 2 units
XU1_0 EN1 OUT PB VDD VSS dac_unit scale={scale}
XU1_1 EN1 OUT PB VDD VSS dac_unit scale={scale}

* D2: 4 units
XU2_0 EN2 OUT PB VDD VSS dac_unit scale={scale}
XU2_1 EN2 OUT PB VDD VSS dac_unit scale={scale}
XU2_2 EN2 OUT PB VDD VSS dac_unit scale={scale}
XU2_3 EN2 OUT PB VDD VSS dac_unit scale={scale}

* D3: 8 units
XU3_0 EN3 OUT PB VDD VSS dac_unit scale={scale}
XU3_1 EN3 OUT PB VDD VSS dac_unit scale={scale}
XU3_2 EN3 OUT PB VDD VSS dac_unit scale={scale}
XU3_3 EN3 OUT PB VDD VSS dac_unit scale={scale}
XU3_4 EN3 OUT PB VDD VSS dac_unit scale={scale}
XU3_5 EN3 OUT PB VDD VSS dac_unit scale={scale}
XU3_6 EN3 OUT PB VDD VSS dac_unit scale={scale}
XU3_7 EN3 OUT PB VDD VSS dac_unit scale={scale}

* D4: 16 units
XU4_0 EN4 OUT PB VDD VSS dac_unit scale={scale}
XU4_1 EN4 OUT PB VDD VSS dac_unit scale={scale}
XU4_2 EN4 OUT PB VDD VSS dac_unit scale={scale}
XU4_3 EN4 OUT PB VDD VSS dac_unit scale={scale}
XU4_4 EN4 OUT PB VDD VSS dac_unit scale={scale}
XU4_5 EN4 OUT PB VDD VSS dac_unit scale={scale}
XU4_6 EN4 OUT PB VDD VSS dac_unit scale={scale}
XU4_7 EN4 OUT PB VDD VSS dac_unit scale={scale}
XU4_8 EN4 OUT PB VDD VSS dac_unit scale={scale}
XU4_9 EN4 OUT PB VDD VSS dac_unit scale={scale}
XU4_10 EN4 OUT PB VDD VSS dac_unit scale={scale}
XU4_11 EN4 OUT PB VDD VSS dac_unit scale={scale}
XU4_12 EN4 OUT PB VDD VSS dac_unit scale={scale}
XU4_13 EN4 OUT PB VDD VSS dac_unit scale={scale}
XU4_14 EN4 OUT PB VDD VSS dac_unit scale={scale}
XU4_15 EN4 OUT PB VDD VSS dac_unit scale={scale}

* wire loads, estimated
Cw_en0 EN0 VSS 1f
Cw_en1 EN1 VSS 2f
Cw_en2 EN2 VSS 3f
Cw_en3 EN3 VSS 4f
Cw_en4 EN4 VSS 5f
.ends trim_dac
