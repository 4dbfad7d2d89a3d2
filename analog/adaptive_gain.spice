* ============================================================================
* adaptive_gain.spice  NMOS common source with VR-gated triode degeneration
* ============================================================================
* Scaled devices keep their finger width and scale nf.
.subckt adaptive_gain CO VR OUT PL VF VDD VSS scale=1

* input, gm/ID about 15 at 16 uA
XM1 OUT CO S VSS sky130_fd_pr__nfet_01v8_lvt W={12*scale} L=1 nf={8*scale}
+ ad={3.48*scale} as={3.48*scale} pd={28.64*scale} ps={28.64*scale}

* degeneration, VR-gated and fixed-gate in parallel
XMR S VR VSS VSS sky130_fd_pr__nfet_01v8 W={14.4*scale} L=16 nf={16*scale}
+ ad={4.176*scale} as={4.176*scale} pd={38.08*scale} ps={38.08*scale}
* triode, about 14 kOhm at VR 0.9 V; W/L 3.6/4 drawn at 16 times the area for
* low flicker noise, L as the VR generator's diode
XMF S VF VSS VSS sky130_fd_pr__nfet_01v8 W={1.68*scale} L=8 nf={4*scale}
+ ad={0.4872*scale} as={0.4872*scale} pd={5.68*scale} ps={5.68*scale}
* fixed share, about 30 kOhm

* load, long and in strong inversion for low flicker noise
XMP OUT PL VDD VDD sky130_fd_pr__pfet_01v8 W={64*scale} L=8 nf={16*scale}
+ ad={18.56*scale} as={18.56*scale} pd={137.28*scale} ps={137.28*scale}
* gm/ID about 9, its own R_out over 20 MOhm
XRO OUT VDD VSS sky130_fd_pr__res_xhigh_po_0p35 l={(520/scale+0.24)/7.376}
* 520 kOhm sets R_out, about 2 uA of the load current

* wire loads, estimated
Cw_s S VSS 3f
.ends adaptive_gain
