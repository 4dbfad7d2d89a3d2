* ============================================================================
* adaptive_gain.spice  NMOS common source with VR-gated triode degeneration
* ============================================================================
* Scaled devices keep their finger width and scale nf (the replica runs at
* half scale, so every finger count is even). Operating points are the main
* stage's at tt, 10 nA / 1 uA / 10 uA of photocurrent, with the reference's
* PF loop holding the stage's current and its VF loop the degeneration at the
* trim point.
.subckt adaptive_gain CO VR OUT PL VF VDD VSS scale=1

* input, 1.5 um fingers, L=2 for gain; 36.1 / 36.8 / 35.7 uA at gm/ID 12.7
* to 12.9 (the PF loop sets the current, not CO's level)
XM1 OUT CO S VSS sky130_fd_pr__nfet_01v8 W={30*scale} L=2 nf={20*scale}
+ ad={8.7*scale} as={8.7*scale} pd={71.6*scale} ps={71.6*scale}

* degeneration: the VR-gated device and a fixed-gate one in parallel, in
* series with a loop-gated one.
* VR-gated, the VR generator's diode finger (0.9 um) and L, so it follows
* that diode's current; triode, 27.4 / 30.6 / 30.4 uA, V_DS/V_dsat 0.47 /
* 0.24 / 0.18 at VR 0.85 / 0.98 / 1.04 V. Wide enough that at 70 C, where its
* mobility is lowest, the VF loop still reaches the degeneration's target.
XMR D VR VSS VSS sky130_fd_pr__nfet_01v8 W={32.4*scale} L=8 nf={36*scale}
+ ad={9.396*scale} as={9.396*scale} pd={85.68*scale} ps={85.68*scale}
* fixed-gate share on VF (1.18 V at tt), 8.7 / 6.2 / 5.3 uA; L=10 for a share
* between that of 4 and 6 fingers at L=8. It dilutes the VR-gated device's
* control where the loop raises VF (hot): the series device alone made the
* cancellation grow with temperature, this share alone made it fall.
XMF D VF VSS VSS sky130_fd_pr__nfet_01v8 W={5.4*scale} L=10 nf={6*scale}
+ ad={1.566*scale} as={1.566*scale} pd={14.28*scale} ps={14.28*scale}
* series, loop-gated: low-Vt and short, so that it stays deep in triode over
* VF's range (0.8 V at ss_cold to 1.9 V at ff_hot); V_DS 14 mV against a
* V_dsat of 0.45 V, 0.38 kOhm at 1 uA; 4 um fingers
XMS S VF D VSS sky130_fd_pr__nfet_01v8_lvt W={32*scale} L=2 nf={8*scale}
+ ad={9.28*scale} as={9.28*scale} pd={68.64*scale} ps={68.64*scale}

* load, long for low flicker noise, 4 um fingers; 38.8 uA, V_SD 0.72 to
* 0.94 V against a V_dsat of 0.29 V
XMP OUT PL VDD VDD sky130_fd_pr__pfet_01v8_lvt W={112*scale} L=8 nf={28*scale}
+ ad={32.48*scale} as={32.48*scale} pd={240.24*scale} ps={240.24*scale}

* R_out: 230 kOhm to VSS, 181 / 174 / 168 kOhm with the devices' r_ds; to VSS,
* not VDD, so that supply ripple does not reach OUT through it.
* 0.96 kOhm of end resistance taken out
XRO OUT VSS VSS sky130_fd_pr__res_high_po_0p35 l={(230/scale-0.96)/0.995}

* wire loads, estimated
Cw_s S VSS 3f
Cw_d D VSS 3f
.ends adaptive_gain
