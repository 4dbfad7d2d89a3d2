* ============================================================================
* conditioning.spice  PMOS degenerated common source and source follower
* ============================================================================
* Every scaled device keeps its finger width and scales nf. The stage hangs
* from the rail VC, which the reference block sets so that the stage carries
* d0/R = 1 uA at the trim point (d0 = 0.14 V over R = 140 kOhm); VDG sets the
* triode part of R against poly. Gain = R_L/R * x/(1 + x), x = gm*R, so it is a
* ratio of two res_high_po resistors and of d0 over n U_T.
.subckt conditioning FE CO VC VDG PF VDD VSS scale=1

* common source, weak inversion: about 1 uA at the trim point, gm/ID about 20
XMI X FE S S sky130_fd_pr__pfet_01v8_lvt W={66*scale} L=1 nf={12*scale}
+ ad={19.14*scale} as={19.14*scale} pd={138.96*scale} ps={138.96*scale}
* 5.5 um fingers, inside the 5 to 7 um bin; body to source in its own well,
* so V_SG carries no body effect and VC stays 0.19 V below VDD at ss, 0 C

* degeneration, 140 kOhm: triode PMOS (28 kOhm, gate VDG) then poly (112 kOhm)
XMD D VDG VC VC sky130_fd_pr__pfet_01v8_lvt W={8*scale} L=2 nf={8*scale}
+ ad={2.32*scale} as={2.32*scale} pd={20.64*scale} ps={20.64*scale}
* eight 1 um fingers in their own well at VC; V_SD 28 mV at 1 uA, under 0.2 of
* V_dsat, so its resistance stays flat when the current doubles at 10 nA
XRP D S VSS sky130_fd_pr__res_high_po_0p35 l={(112/scale-0.96)/0.995}
* poly share of the degeneration, linear at any drop; the triode share is
* held at the same poly's resistance by the reference's VDG loop

* load, 70 kOhm: X at 65 mV for 0.92 uA, gain 0.32 at 1 uA (tt)
XRL X VSS VSS sky130_fd_pr__res_high_po_0p35 l={(70/scale-0.96)/0.995}

* follower, lifts X by one V_SG; its current comes from PF, which the
* reference sets so that the adaptive stage after CO carries its design
* current: CO's level then follows the NMOS input's V_GS, not this PMOS's
XMF VSS X CO CO sky130_fd_pr__pfet_01v8_lvt W={7.2*scale} L=4 nf={8*scale}
+ ad={2.088*scale} as={2.088*scale} pd={19.04*scale} ps={19.04*scale}
* gm/ID 6 at 4.3 uA (tt), body to source; 0.9 um fingers avoid a failing
* bin; L=4, since at L=2 the PF loop ran it at 9.2 uA for the V_SG that the
* adaptive stage's input needs, and its mismatch reaches OUT at the stage's
* gain
XMFS CO PF VDD VDD sky130_fd_pr__pfet_01v8_lvt W={16*scale} L=4 nf={16*scale}
+ ad={4.64*scale} as={4.64*scale} pd={41.28*scale} ps={41.28*scale}
* 4.3 uA at tt from PF (0.65 V below VDD); the PF loop moves it from 2.5 uA
* (ss_cold) to 7.5 uA (ff_hot)

* wire loads, estimated
Cw_x X VSS 3f
Cw_s S VSS 3f
Cw_d D VSS 2f
.ends conditioning
