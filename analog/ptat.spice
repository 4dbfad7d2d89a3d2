* ============================================================================
* ptat.spice  REF over poly current and the VF target's PTAT drop
* ============================================================================
* Two parts that share one current:
* - I_P = REF / R_P, 1 uA at tt: flat in temperature (res_high_po moves 3.6 %
*   from 0 to 70 C) and following the sheet resistance, as the rail's design
*   current does. PP and NP bias the PMOS sources and NMOS sinks that copy
*   it: the reference's PF sense current (on NP) and the VF target's diode
*   current (on PP).
* - ST = n U_T ln N - I_B R_F: a Delta V_GS of two NMOS at a density ratio of
*   N = 10 in deep weak inversion (gm/ID 23 and 25 at tt, peak 27.1; 21 and
*   22 at ff_hot, peak 23.6), less a fixed
*   drop of the poly current on poly, so that the VF target rises faster than
*   T. ST is a source follower's output; it carries the VF target diode's
*   I_T = 2 uA from PP (in analog/reference.spice) into its sink.
* Start-up: the servo's output rises while SP sits below REF/2, so from 0 V
* the current has no zero state as long as PB (IBIAS) and REF are up.
.subckt ptat REF ST PP NP PB VDD VSS RF=8

* ---- I_P = REF / R_P ----
* REF halved on res_high_po (2 x 3 MOhm, 0.15 uA from REF), so that the
* follower below keeps V_DS at 1.62 V
XRH1 REF REFH VSS sky130_fd_pr__res_high_po_0p35 l={(3000-0.96)/0.995}
XRH2 REFH VSS VSS sky130_fd_pr__res_high_po_0p35 l={(3000-0.96)/0.995}
* servo: GP rises while SP sits below REFH, and XNP's current with it
Xsvp REFH SP GP PB VDD VSS servo
XCgp GP VSS sky130_fd_pr__cap_mim_m3_1 W=32 L=32
* 2 pF compensates the servo: crossing at 0.36 to 0.78 MHz (ss_cold to
* ff_hot, a scratch loop break), under the pole of SP. The servo's tail has
* only 28 to 93 mV of V_DS at REF/2 (ss_cold to ff_hot) and carries 0.18 to
* 0.44 of its 0.5 uA; the loop keeps 84 to 86 degrees and a DC gain of 79
* to 100, and I_P is 0.85 % low at ss_cold
* (the follower's 1/gm on a few tens of fF)
XNP  PP GP SP VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1 nf=2
+ ad=2.32 as=2.32 pd=17.16 ps=17.16
XRP  SP VSS VSS sky130_fd_pr__res_high_po_0p35 l={(450-0.96)/0.995}
* 450 kOhm, 0.96 kOhm end resistance taken out: 1 uA at REF/2
* PMOS diode PP, two units of the reference's XPVT finger (4 um, L=4), 0.5 uA
* each; every copy below and in the reference is a number of these units
XPD  PP PP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=2
+ ad=2.32 as=2.32 pd=17.16 ps=17.16

* ---- Delta V_GS ----
* XMA: I_A = 1 uA (two PP units) in a diode of eight 4 um fingers at L=2,
* gm/ID 23; its gate NP also biases the sinks, deep in weak inversion at its
* own finger and density
XPA  NP PP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=2
+ ad=2.32 as=2.32 pd=17.16 ps=17.16
XMA  NP NP VSS VSS sky130_fd_pr__nfet_01v8 W=32 L=2 nf=8
+ ad=9.28 as=9.28 pd=66.32 ps=66.32
* XMB: twenty times XMA's fingers at twice its current, so a tenth of its
* density (gm/ID 25 at tt); a source follower on SB, its body on its source
* (isolated p-well) so that its threshold matches XMA's; drain to VDD. It
* carries I_B = the sink's 4 uA less the target diode's I_T = 2 uA: I_B as
* large as I_T, so that a sink error of a few per cent moves ST by about a
* millivolt.
XMB  VDD NP SB SB sky130_fd_pr__nfet_01v8 W=640 L=2 nf=160
+ ad=185.6 as=185.6 pd=1372.8 ps=1372.8
* the fixed part: I_B on poly, SB to ST, 8 kOhm (RF), 15.7 mV at tt: ST
* 89.0 mV. A higher ST lowers the 10 uA level and the chain's gain: at 10 kOhm
* (85.5 mV) the levels bench's 10 uA OUT sat 368 mV from 0.9 V, at 5 kOhm
* the 10 nA gain fell 1.1 dB below its former value.
XRF  SB ST VSS sky130_fd_pr__res_high_po_0p35 l={(RF-0.96)/0.995}
* sink: I_B + I_T = 4 uA; 35 fingers, not 32 (four times XMA), since at
* ST's 0.09 V a weak-inversion finger carries about 8 % less than XMA's at
* 0.45 V
XNST ST NP VSS VSS sky130_fd_pr__nfet_01v8 W=140 L=2 nf=35
+ ad=40.6 as=40.6 pd=300.3 ps=300.3

* wire loads, estimated
Cw_sp SP VSS 2f
Cw_gp GP VSS 2f
Cw_dp PP VSS 3f
Cw_rh REFH VSS 2f
Cw_np NP VSS 3f
Cw_sb SB VSS 3f
Cw_st ST VSS 3f
.ends ptat
