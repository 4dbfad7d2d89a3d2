* ============================================================================
* reference.spice  Replica chain at the trim point and its two servos
* ============================================================================
* vc_rail  The reference block's two bias loops, split out as a subcircuit of
* this file so that the loop bench can break them at COS and VDGS; the
* reference ties COS to the replica's CO and VDGS, the VDG servo's output, to
* VDGR. (The VDG loop closes through two paths, the triode device's drain and
* the rail's level through the replica stage, so it breaks at the servo.)
* ============================================================================
.subckt vc_rail REF COS VDGS VCR VDGR VC VDG PFR PB NB RSTB VDD VSS

* ---- rail VC: the replica stage's current ----
* target: REF through a res_high_po divider to 80 mV, the replica load's
* voltage at 1.2 uA, so that the stage's current is 80 mV over a poly load and
* its drop d0 = 80 mV x 140/67 = 0.17 V, fixed in volts at every corner. A
* larger d0 keeps more of the input's current at 10 uA, where FE rises. The
* divider draws 0.5 uA from REF, and with XCt it filters the comparator's
* kickback on REF.
XRD1 REF T VSS sky130_fd_pr__res_high_po_0p35 l={(1640-0.96)/0.995}
XRD2 T VSS VSS sky130_fd_pr__res_high_po_0p35 l={(160-0.96)/0.995}
XCt  T VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22
* a quarter copy of the conditioning follower, a quarter of its current from
* PFR, lifts the target as the replica's follower lifts its load, cancelling
* that V_SG
XPF  VSS T CT CT sky130_fd_pr__pfet_01v8_lvt W=1.8 L=4 nf=2
+ ad=0.522 as=0.522 pd=4.76 ps=4.76
XPFS CT PFR VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=4
+ ad=1.16 as=1.16 pd=10.32 ps=10.32
* servo: GR rises when the replica's CO sits below CT (too little current)
Xsvc CT COS GR PB VDD VSS servo
XCgr GR VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22
* 1 pF compensates the servo, the dominant pole of the rail loop

* replica rail follower: drain to VSS, source VCR, 13 uA from PBW. The replica
* rail carries its stage (1 uA) and the VDG loop's two 1 uA branches, 2 uA
* more than the main rail, so it gets two units more and both followers
* carry the same 10 uA.
XMVR VSS GR VCR VCR sky130_fd_pr__pfet_01v8_lvt W=144 L=2 nf=32
+ ad=41.76 as=41.76 pd=306.56 ps=306.56
* gm/ID about 17 at 10 uA, 1/gm about 6 kOhm, under a tenth of the 140 kOhm
* degeneration; body to source; 4.5 um fingers, L=2 and 288 um2 for flicker
* noise (W=72 L=1 put 2.8 uV rms on VC, 10 Hz to 10 kHz)
XMVRS VCR PBW VDD VDD sky130_fd_pr__pfet_01v8_lvt W=416 L=8 nf=52
+ ad=120.64 as=120.64 pd=862.16 ps=862.16
* thirteen units of the rail's diode XPBW (four 8 um fingers at L=8 each,
* 13 uA), from PBW unfiltered; matched to the main rail's source

* main rail follower, matched to the replica's, 11 uA from PBW
XMVM VSS GM VC VC sky130_fd_pr__pfet_01v8_lvt W=144 L=2 nf=32
+ ad=41.76 as=41.76 pd=306.56 ps=306.56
XMVMS VC PBF VDD VDD sky130_fd_pr__pfet_01v8_lvt W=352 L=8 nf=44
+ ad=102.08 as=102.08 pd=729.52 ps=729.52
* eleven units of XPBW, 11.3 uA; its gate is PBW filtered, since the bias
* stacks' noise on its gate, passed to VC as (gm of this source)/(gm of the
* follower), was most of the rail's noise. At 0.26 uA a finger it sits in
* weak inversion, V_dsat 106 mV (tt): at ss, 0 C, 1.62 V VC leaves it 167 to
* 173 mV of V_SD, and a PB-unit source there (V_dsat 151 mV) had a g_ds of
* 5.3 uS, which moved VC by 0.039 V per volt of VDD; this one has 3.0 to
* 3.5 uS (2.0 uS with the rail's drop at 0.14 V)
* the rail's own diode: four 8 um fingers at L=8 with one NB unit, 1 uA
XPBW PBW PBW VDD VDD sky130_fd_pr__pfet_01v8_lvt W=32 L=8 nf=4
+ ad=9.28 as=9.28 pd=66.32 ps=66.32
XNBW PBW NB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XPRe MP MP PBW PBW sky130_fd_pr__pfet_01v8 W=0.42 L=4 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XPRf MP MP PBF PBW sky130_fd_pr__pfet_01v8 W=0.42 L=4 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XCpb PBF VDD sky130_fd_pr__cap_mim_m3_1 W=50 L=50
* 5 pF to VDD, so the source's V_SG holds when VDD ripples
XSWp PBW RSTB PBF PBW sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* bypass while RSTB is low; PMOS, since PBW sits about 0.55 V below VDD

* low-pass from GR to GM, outside the loop: a MOS-bipolar pseudo-resistor
* (two diode-connected PMOS back to back, about 1 TOhm at zero bias) on 24 pF,
* a pole of about 3 to 10 mHz. Every well of the filters and their switches sits
* on the driven side: a well on the held node would leak onto it, and tens of fA
* move the held node by millivolts over seconds.
XPRa MR MR GR GR sky130_fd_pr__pfet_01v8 W=0.42 L=4 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XPRb MR MR GM GR sky130_fd_pr__pfet_01v8 W=0.42 L=4 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XCgm GM VSS sky130_fd_pr__cap_mim_m3_1 W=110 L=110
* bypass while RSTB is low: NMOS in an isolated p-well on GR
XSWg GR RSTBN GM GR sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- gate VDG: the triode share's resistance ----
* replica triode device, the degeneration's finger and count, hung from VCR,
* and a res_high_po of the load's type and width, each carrying 1 uA from NB;
* the servo holds the device's drop at the resistor's, 28 kOhm
XMT  DT VDGR VCR VCR sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=8
+ ad=2.32 as=2.32 pd=20.64 ps=20.64
XMTS DT NB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XRT  VCR YT VSS sky130_fd_pr__res_high_po_0p35 l={(28-0.96)/0.995}
XMYS YT NB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* servo: VDGR rises when the device's drain sits above YT (too little R)
Xsvdg DT YT VDGS PB VDD VSS servo scale=2
* twice the unit servo: in reset it also charges VDG's 24 pF, and at unit
* size VDG was still 30 mV short when a 100 us reset ended
XCdgr VDGR VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22

* low-pass from VDGR to VDG, as for the rail
XPRc MG MG VDGR VDGR sky130_fd_pr__pfet_01v8 W=0.42 L=4 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XPRd MG MG VDG VDGR sky130_fd_pr__pfet_01v8 W=0.42 L=4 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XCdg VDG VSS sky130_fd_pr__cap_mim_m3_1 W=110 L=110
XSWd VDGR RSTBN VDG VDGR sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* RSTB inverted for the two bypass switches
XIVP RSTBN RSTB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XIVN RSTBN RSTB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

* wire loads, estimated
Cw_t    T    VSS 2f
Cw_ct   CT   VSS 2f
Cw_gr   GR   VSS 3f
Cw_gm   GM   VSS 3f
Cw_dt   DT   VSS 2f
Cw_yt   YT   VSS 2f
Cw_mr   MR   VSS 1f
Cw_mg   MG   VSS 1f
Cw_mp   MP   VSS 1f
Cw_pbf  PBF  VSS 2f
Cw_pbw  PBW  VSS 2f
Cw_rstbn RSTBN VSS 2f
.ends vc_rail

* ============================================================================
.subckt reference IREF REF VC VDG PL VF PF PB NB RSTB VDD VSS

* replica chain at 1 uA equivalent, low-pass bypassed. The front end runs at
* quarter scale and the adaptive stage at half scale. The replica
* conditioning stage runs at full scale on its own rail VCR, gate VDGR and
* follower bias PFR; all reach the main stage only through the low-passes
* below, so its noise no longer needs a larger scale.
Xfe   IREF FE FE PB VDD VSS front_end scale=0.25
Xcond FE CO VCR VDGR PFR VDD VSS conditioning scale=1
Xvr   FE VR PB NB VDD VSS vr_transfer scale=1
Xgain CO VR OUTR PLR VFR VDD VSS adaptive_gain_half

* VF: the stage's degeneration at the trim point. A finger of the stage's
* input device in a diode, 2 uA of REF over poly from the ptat block (about
* the input's 1.8 uA a finger, so that the two V_GS track over temperature),
* stands on the ptat block's ST: VT is the input's V_GS plus ST's drop, a
* Delta V_GS less a fixed share, 89.0 mV at tt (81.3 mV at ss_cold, 101.2 mV
* at ff_hot). With the PF loop holding the replica stage's current, also REF
* over poly, the servo raises VF while the replica's CO sits above VT (too
* much degeneration), so the degeneration settles at ST's drop over the
* stage's current, about 2.6 kOhm in the main stage: proportional to the
* sheet resistance, like R_out, and rising with temperature. The diode's
* source stands at the stage's source level (0.09 V), so both carry about
* the same body effect. VF sits at 0.75 V (ss_cold), 0.86 V (tt) and 1.39 V
* (ff_hot): the PTAT target raises the degeneration where its mobility falls.
XPVT VT PP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=4 nf=4
+ ad=4.64 as=4.64 pd=34.32 ps=34.32
* four units of the ptat block's PMOS diode XPD on PP, 2 uA
XNVT VT VT ST VSS sky130_fd_pr__nfet_01v8 W=1.5 L=2 nf=1
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
Xpt  REF ST PP NP PB VDD VSS ptat
* the ptat block: REF over poly on PP and NP, and the target's drop on ST
Xsvvf CO VT VFR PB VDD VSS servo scale=3 lm=4
* three units, four times as long: at unit length the DC loop gain was 7.1 at
* tt and 0.07 at ff_hot, since VF reaches the degeneration only through the
* series and fixed-gate devices; lm=4 raises the servo's gain about six times
XCvf VFR VSS sky130_fd_pr__cap_mim_m3_1 W=80 L=80
* 12.8 pF, the VF loop's dominant pole. The loop's plant is steepest at
* ss_cold, where the series device runs nearest its threshold, and VF
* reaches CO through the PF loop, so the VF loop's crossing there (76 to
* 154 kHz) sits near the PF loop's: 50 degrees of margin, 44 at 10 pF. In
* reset at ff_hot VF overshoots to VDD while CO starts up: after 100 us it
* is 4 mV above its final value, 26 mV at 20 pF.

* low-pass from VFR to VF, outside the loop, as for PL: a supply ripple moves
* the replica, and the loop's answer on VFR would reach the main stage
XPRk MV MV VFR VFR sky130_fd_pr__pfet_01v8 W=0.42 L=4 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XPRl MV MV VF VFR sky130_fd_pr__pfet_01v8 W=0.42 L=4 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XCvfm VF VSS sky130_fd_pr__cap_mim_m3_1 W=70 L=70
* 10 pF: the pole stays below 0.1 Hz, and in reset the loop charges less
* bypass while RSTB is low: a transmission gate, since VF spans 0.8 to 1.9 V
* over the corners (a PMOS alone left VF 0.19 V short of VFR after a 100 us
* reset at ss_cold). Each device in a well on VFR, the driven side, so the
* held node's junctions see no bias.
XSWv VFR RSTB VF VFR sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XSWvn VFR RSTBQ VF VFR sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* half the main DAC at code 16, for the half-scale stage
Xdac1  VSS OUTR PB VDD VSS dac_unit
Xdac2  VSS OUTR PB VDD VSS dac_unit
Xdac3  VSS OUTR PB VDD VSS dac_unit
Xdac4  VSS OUTR PB VDD VSS dac_unit
Xdac5  VSS OUTR PB VDD VSS dac_unit
Xdac6  VSS OUTR PB VDD VSS dac_unit
Xdac7  VSS OUTR PB VDD VSS dac_unit
Xdac8  VSS OUTR PB VDD VSS dac_unit

* the rail VC and gate VDG loops, with the main followers and low-passes
Xrail REF CO VDGR VCR VDGR VC VDG PFR PB NB RSTB VDD VSS vc_rail

* REF to the PL servo through a low-pass, so the comparator's kickback on REF
* does not move PL during the trim
XRRF REF REFF VSS sky130_fd_pr__res_high_po_0p35 l={(200-0.96)/0.995}
XCrf REFF VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50

* PL servo: PLR rises when the replica output sits above REF
Xsvpl OUTR REFF PLR PB VDD VSS servo
* PLR's capacitance goes to VDD, so that it follows a supply ripple and the
* load's V_SG stays put; the replica load gate makes PLR the loop's dominant node.
XCpl  PLR VDD sky130_fd_pr__cap_mim_m3_1 W=22 L=22
* Miller capacitor across the replica stage: the PLR node becomes dominant,
* since the stage's own gain of about 40 put the loop's crossing above the
* output pole with the shunt capacitor alone.
XCm   PLR OUTR sky130_fd_pr__cap_mim_m3_1 W=28 L=28

* low-pass from PLR to PL, outside the loop, as for the rail: inside the loop's
* band every noise source of the replica chain reached the main output through PL.
* The capacitor goes to VDD, so PL still follows a supply ripple.
XPRg ML ML PLR PLR sky130_fd_pr__pfet_01v8 W=0.42 L=4 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XPRh ML ML PL PLR sky130_fd_pr__pfet_01v8 W=0.42 L=4 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XCpm PL VDD sky130_fd_pr__cap_mim_m3_1 W=110 L=110
* bypass while RSTB is low; PMOS in a well on PLR, since PL sits about 0.7 V
* below VDD
XSWl PLR RSTB PL PLR sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* and an NMOS in an isolated p-well on PLR, for PL at 0.7 V (ss_cold)
XSWln PLR RSTBQ PL PLR sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- PF: the adaptive stage's current ----
* The stage's current follows its input's V_GS against CO, and CO is the
* conditioning load's drop plus a PMOS follower's V_SG: with PB feeding that
* follower the stage ran at 7.6 uA (ff_hot) to 29.7 uA (ss_cold). PF sets the
* follower's current so that the replica stage carries the design current.
* Sense: three fingers of the replica load's type, finger and L in a diode
* with 4 uA of REF over poly from the ptat block (flat in temperature, and
* following the sheet resistance, as R_out and the degeneration do); when
* PLR sits at PD each finger of the load (28 in the main stage, 14 in the
* half-scale replica) carries 4/3 uA, so the main load carries 36 to 42 uA:
* the stage's design current of 36 uA plus OUT's share in R_out, less the
* DAC's 1.7 uA at code 16.
XPSD PD PD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=24 L=8 nf=3
+ ad=6.96 as=6.96 pd=49.74 ps=49.74
XNSD PD NP VSS VSS sky130_fd_pr__nfet_01v8 W=116 L=2 nf=29
+ ad=33.64 as=33.64 pd=248.82 ps=248.82
* 4 uA of REF over poly: fingers of the ptat block's XMA on its gate NP, deep
* in weak inversion; 29, not 32 (four times XMA), since at PD's V_DS of about
* 1 V a finger carries 10 % more than XMA's at 0.45 V
* servo: PFR rises when PD sits above PLR (the load carries more than its
* target), so the follower's current falls and CO with it. The loop runs
* around the PL loop, which settles PLR; its dominant pole is PFR's.
Xsvpf PD PLR PFR PB VDD VSS servo
XCpf PFR VDD sky130_fd_pr__cap_mim_m3_1 W=50 L=50
* 5 pF to VDD, so PFR follows a supply ripple and the followers' V_SG holds

* low-pass from PFR to PF, outside the loop, as for PL; the capacitor goes to
* VDD so that PF follows a supply ripple
XPRi MF MF PFR PFR sky130_fd_pr__pfet_01v8 W=0.42 L=4 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XPRj MF MF PF PFR sky130_fd_pr__pfet_01v8 W=0.42 L=4 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XCpfm PF VDD sky130_fd_pr__cap_mim_m3_1 W=70 L=70
* 10 pF, as for VF
* bypass while RSTB is low; PMOS in a well on PFR, since PF sits 0.58 to 0.71 V
* below VDD
XSWf PFR RSTB PF PFR sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* and an NMOS in an isolated p-well on PFR, for PF at 0.8 V (ss_cold)
XSWfn PFR RSTBQ PF PFR sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* RSTB inverted for the NMOS halves of the three bypass gates
XIVPq RSTBQ RSTB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XIVNq RSTBQ RSTB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

* wire loads, estimated
Cw_fe   FE   VSS 3f
Cw_co   CO   VSS 3f
Cw_vr   VR   VSS 2f
Cw_outr OUTR VSS 3f
Cw_plr  PLR  VSS 2f
Cw_ml   ML   VSS 1f
Cw_reff REFF VSS 2f
Cw_vcr  VCR  VSS 5f
Cw_vdgr VDGR VSS 3f
Cw_pd   PD   VSS 2f
Cw_pfr  PFR  VSS 3f
Cw_mf   MF   VSS 1f
Cw_vt   VT   VSS 2f
Cw_vfr  VFR  VSS 3f
Cw_mv   MV   VSS 1f
Cw_rstbq RSTBQ VSS 2f
.ends reference
