* ============================================================================
* adaptive_gain.spice  NMOS common source with VR-gated triode degeneration
* ============================================================================
* Scaled devices keep their finger width and scale nf. Operating points are
* the main stage's at tt, 10 nA / 1 uA / 10 uA of photocurrent.
.subckt adaptive_gain CO VR OUT PL VF VDD VSS scale=1

* input, 1.5 um fingers, L=2 for gain; 18.3 / 17.9 / 16.8 uA at gm/ID 16.0 to 16.4
XM1 OUT CO S VSS sky130_fd_pr__nfet_01v8 W={30*scale} L=2 nf={20*scale}
+ ad={8.7*scale} as={8.7*scale} pd={71.6*scale} ps={71.6*scale}

* degeneration, VR-gated and fixed-gate in parallel; both have the VR
* generator's diode finger (0.9 um) and L, so they follow its current
XMR S VR VSS VSS sky130_fd_pr__nfet_01v8 W={19.8*scale} L=8 nf={22*scale}
+ ad={5.742*scale} as={5.742*scale} pd={52.36*scale} ps={52.36*scale}
* triode, V_DS/V_dsat 0.40 / 0.19 / 0.13 at VR 0.85 / 0.98 / 1.04 V; with the
* fixed-gate device the source sees 5.9 / 3.9 / 3.4 kOhm
XMF S VF VSS VSS sky130_fd_pr__nfet_01v8 W={8.1*scale} L=8 nf={9*scale}
+ ad={2.349*scale} as={2.349*scale} pd={21.42*scale} ps={21.42*scale}
* fixed share at VF 0.75 V; sets the least Gm at low light

* load, long for low flicker noise, 4 um fingers; 20.4 uA, 0.49 to 0.78 V
* above its V_dsat
XMP OUT PL VDD VDD sky130_fd_pr__pfet_01v8_lvt W={112*scale} L=8 nf={28*scale}
+ ad={32.48*scale} as={32.48*scale} pd={240.24*scale} ps={240.24*scale}

* R_out: 210 kOhm to VSS, 183 / 177 / 174 kOhm with the devices' r_ds; to VSS,
* not VDD, so that supply ripple does not reach OUT through it.
* 0.96 kOhm of end resistance taken out
XRO OUT VSS VSS sky130_fd_pr__res_high_po_0p35 l={(210/scale-0.96)/0.995}

* wire loads, estimated
Cw_s S VSS 3f
.ends adaptive_gain
