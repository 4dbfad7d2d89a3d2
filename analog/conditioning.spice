* ============================================================================
* conditioning.spice  PMOS degenerated common source and source follower
* ============================================================================
* Every scaled device keeps its finger width and scales nf. The stage hangs
* from the rail VC, which the reference block sets so that the stage carries
* d0/R = 1.2 uA at the trim point (d0 = 0.17 V over R = 140 kOhm); VDG sets the
* triode part of R against poly. Gain = R_L/R * x/(1 + x), x = gm*R, so it is a
* ratio of two res_high_po resistors and of d0 over n U_T.
.subckt conditioning FE CO VC VDG PF VDD VSS scale=1

* common source, weak inversion: 1.2 uA at the trim point (tt), gm/ID about 20
XMI X FE S S sky130_fd_pr__pfet_01v8_lvt W={66*scale} L=1 nf={12*scale}
+ ad={19.14*scale} as={19.14*scale} pd={138.96*scale} ps={138.96*scale}
* 5.5 um fingers, inside the 5 to 7 um bin; body to source in its own well,
* so V_SG carries no body effect; twelve fingers, so that with d0 at 0.17 V
* VC stays 169 mV below VDD at ss, 0 C

* degeneration, 140 kOhm: triode PMOS (28 kOhm, gate VDG) then poly (112 kOhm)
XMD D VDG VC VC sky130_fd_pr__pfet_01v8_lvt W={8*scale} L=2 nf={8*scale}
+ ad={2.32*scale} as={2.32*scale} pd={20.64*scale} ps={20.64*scale}
* eight 1 um fingers in their own well at VC; V_SD 34 mV at 1.2 uA, 0.17 of
* V_dsat, so its resistance stays flat when the current doubles at 10 nA
XRP D S VSS sky130_fd_pr__res_high_po_0p35 l={(112/scale-0.96)/0.995}
* poly share of the degeneration, linear at any drop; the triode share is
* held at the same poly's resistance by the reference's VDG loop

* load, 67 kOhm: X at 82 mV for 1.2 uA, gain 0.33 at 1 uA (tt)
XRL X VSS VSS sky130_fd_pr__res_high_po_0p35 l={(67/scale-0.96)/0.995}

* follower, lifts X by one V_SG; its current comes from PF, which the
* reference sets so that the adaptive stage after CO carries its design
* current: CO's level then follows the NMOS input's V_GS, not this PMOS's
XMF VSS X CO CO sky130_fd_pr__pfet_01v8_lvt W={7.2*scale} L=4 nf={8*scale}
+ ad={2.088*scale} as={2.088*scale} pd={19.04*scale} ps={19.04*scale}
* gm/ID 6 at 3.9 uA (tt), body to source; 0.9 um fingers avoid a failing
* bin; L=4, since at L=2 the PF loop ran it at 9.2 uA for the V_SG that the
* adaptive stage's input needs, and its mismatch reaches OUT at the stage's
* gain
XMFS FN PF VDD VDD sky130_fd_pr__pfet_01v8_lvt W={16*scale} L=4 nf={16*scale}
+ ad={4.64*scale} as={4.64*scale} pd={41.28*scale} ps={41.28*scale}
* 3.9 uA at tt from PF (0.63 V below VDD); the PF loop moves it from 2.2 uA
* (ss_cold) to 6.8 uA (ff_hot)
* cascode: without it the source's g_ds moved CO by 0.0055 V per volt of
* VDD, and the adaptive stage's gain of 26 to 29 brought that to OUT as
* -0.14 to -0.16 V/V. Gate PC follows VDD, so the source's V_SD holds: 0.42 V
* at tt against a V_dsat of 0.19 V; the cascode itself 0.51 to 0.58 V of V_SD
* (0.20 V against 0.11 V of V_dsat at ff, 70 C, 1.62 V, where the squeeze of a
* low supply lands on it)
XMFC CO PC FN FN sky130_fd_pr__pfet_01v8_lvt W={44*scale} L=1 nf={8*scale}
+ ad={12.76*scale} as={12.76*scale} pd={92.64*scale} ps={92.64*scale}
* 5.5 um fingers, the input's; near weak inversion, so that its V_SG stays
* well below the bias diode's
* cascode bias: an eighth of the source's current (two of its fingers on PF,
* 0.51 uA at tt), turned by an NMOS mirror, drawn from a diode at four times
* the source's current density, so PC sits one V_SG of that density below
* VDD (0.87 V at tt), and the source's margin tracks its V_dsat over the
* corners (0.32 V against 0.14 V at ss_cold, 0.56 V against 0.28 V at ff_hot)
XCF NC PF VDD VDD sky130_fd_pr__pfet_01v8_lvt W={2*scale} L=4 nf={2*scale}
+ ad={0.58*scale} as={0.58*scale} pd={5.16*scale} ps={5.16*scale}
XNC NC NC VSS VSS sky130_fd_pr__nfet_01v8 W={2*scale} L=4 nf={scale}
+ ad={0.58*scale} as={0.58*scale} pd={4.58*scale} ps={4.58*scale}
XNB PC NC VSS VSS sky130_fd_pr__nfet_01v8 W={2*scale} L=4 nf={scale}
+ ad={0.58*scale} as={0.58*scale} pd={4.58*scale} ps={4.58*scale}
XCB PC PC VDD VDD sky130_fd_pr__pfet_01v8_lvt W={1*scale} L=8 nf={scale}
+ ad={0.29*scale} as={0.29*scale} pd={2.58*scale} ps={2.58*scale}

* wire loads, estimated
Cw_x X VSS 3f
Cw_s S VSS 3f
Cw_d D VSS 2f
Cw_fn FN VSS 2f
Cw_pc PC VSS 2f
Cw_nc NC VSS 1f
.ends conditioning
