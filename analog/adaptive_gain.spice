* ============================================================================
* adaptive_gain.spice  NMOS common source with VR-gated triode degeneration
* ============================================================================
* Scaled devices keep their finger width and scale nf.
.subckt adaptive_gain CO VR OUT PL VDD VSS scale=1

* input, gm/ID about 15 at 16 uA
XM1 OUT CO S VSS sky130_fd_pr__nfet_01v8_lvt W={12*scale} L=1 nf={8*scale}
+ ad={3.48*scale} as={3.48*scale} pd={28.64*scale} ps={28.64*scale}

* degeneration, VR-gated and fixed-gate in parallel
XMR S VR VSS VSS sky130_fd_pr__nfet_01v8 W={3.6*scale} L=4 nf={4*scale}
+ ad={1.044*scale} as={1.044*scale} pd={9.52*scale} ps={9.52*scale}
* triode, about 14 kOhm at VR 0.9 V
XMF S VDD VSS VSS sky130_fd_pr__nfet_01v8 W={1.68*scale} L=8 nf={4*scale}
+ ad={0.4872*scale} as={0.4872*scale} pd={5.68*scale} ps={5.68*scale}
* fixed share, about 30 kOhm

* load, short L sets R_out near 200 kOhm
XMP OUT PL VDD VDD sky130_fd_pr__pfet_01v8 W={6*scale} L=0.35 nf={4*scale}
+ ad={1.74*scale} as={1.74*scale} pd={14.32*scale} ps={14.32*scale}

* wire loads, estimated
Cw_s S VSS 3f
.ends adaptive_gain
