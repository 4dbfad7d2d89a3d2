* ============================================================================
* comparator.spice  StrongARM latch with NAND set-reset output latch
* ============================================================================
* Resets while CLK is low and decides on its rising edge; Q holds the
* decision (1 when INP > INN) until the next rising edge.
.subckt comparator CLK INP INN Q VDD VSS scale=1

* input pair, 6 um2 for 2.2 mV sigma; gm/ID 15 at 10 uA
XM1 DP INP TAIL VSS sky130_fd_pr__nfet_01v8 W={6*scale} L=1 nf=2 ad={0.29*6*scale} as={0.29*6*scale} pd={2*(3*scale+0.29)*2} ps={2*(3*scale+0.29)*2}
XM2 DN INN TAIL VSS sky130_fd_pr__nfet_01v8 W={6*scale} L=1 nf=2 ad={0.29*6*scale} as={0.29*6*scale} pd={2*(3*scale+0.29)*2} ps={2*(3*scale+0.29)*2}
* tail switch, long and narrow: slow integration, latch offset divided
XM0 TAIL CLK VSS VSS sky130_fd_pr__nfet_01v8 W={1*scale} L=1 nf=1 ad={0.29*1*scale} as={0.29*1*scale} pd={2*(1.0*scale+0.29)*1} ps={2*(1.0*scale+0.29)*1}

* cross-coupled latch, L=1 for matching
XM3 XP XN DP VSS sky130_fd_pr__nfet_01v8 W={4*scale} L=1 nf=2 ad={0.29*4*scale} as={0.29*4*scale} pd={2*(2.0*scale+0.29)*2} ps={2*(2.0*scale+0.29)*2}
XM4 XN XP DN VSS sky130_fd_pr__nfet_01v8 W={4*scale} L=1 nf=2 ad={0.29*4*scale} as={0.29*4*scale} pd={2*(2.0*scale+0.29)*2} ps={2*(2.0*scale+0.29)*2}
XM5 XP XN VDD VDD sky130_fd_pr__pfet_01v8_lvt W={4*scale} L=1 nf=2 ad={0.29*4*scale} as={0.29*4*scale} pd={2*(2.0*scale+0.29)*2} ps={2*(2.0*scale+0.29)*2}
XM6 XN XP VDD VDD sky130_fd_pr__pfet_01v8_lvt W={4*scale} L=1 nf=2 ad={0.29*4*scale} as={0.29*4*scale} pd={2*(2.0*scale+0.29)*2} ps={2*(2.0*scale+0.29)*2}

* reset of outputs and pair drains
XM7 XP CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt W={1*scale} L=0.35 nf=1 ad={0.29*1*scale} as={0.29*1*scale} pd={2*(1*scale+0.29)} ps={2*(1*scale+0.29)}
XM8 XN CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt W={1*scale} L=0.35 nf=1 ad={0.29*1*scale} as={0.29*1*scale} pd={2*(1*scale+0.29)} ps={2*(1*scale+0.29)}
XM9 DP CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt W={1*scale} L=0.35 nf=1 ad={0.29*1*scale} as={0.29*1*scale} pd={2*(1*scale+0.29)} ps={2*(1*scale+0.29)}
XM10 DN CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt W={1*scale} L=0.35 nf=1 ad={0.29*1*scale} as={0.29*1*scale} pd={2*(1*scale+0.29)} ps={2*(1*scale+0.29)}

* set-reset latch: XP low sets Q; L=0.5 pull-ups cut leakage
XM11 Q XP VDD VDD sky130_fd_pr__pfet_01v8 W={0.84*scale} L=0.5 nf=1 ad={0.29*0.84*scale} as={0.29*0.84*scale} pd={2*(0.84*scale+0.29)} ps={2*(0.84*scale+0.29)}
XM12 Q QB VDD VDD sky130_fd_pr__pfet_01v8 W={0.84*scale} L=0.5 nf=1 ad={0.29*0.84*scale} as={0.29*0.84*scale} pd={2*(0.84*scale+0.29)} ps={2*(0.84*scale+0.29)}
XM13 Q XP SQ VSS sky130_fd_pr__nfet_01v8 W={0.84*scale} L=0.15 nf=1 ad={0.29*0.84*scale} as={0.29*0.84*scale} pd={2*(0.84*scale+0.29)} ps={2*(0.84*scale+0.29)}
XM14 SQ QB VSS VSS sky130_fd_pr__nfet_01v8 W={0.84*scale} L=0.15 nf=1 ad={0.29*0.84*scale} as={0.29*0.84*scale} pd={2*(0.84*scale+0.29)} ps={2*(0.84*scale+0.29)}
XM15 QB XN VDD VDD sky130_fd_pr__pfet_01v8 W={0.84*scale} L=0.5 nf=1 ad={0.29*0.84*scale} as={0.29*0.84*scale} pd={2*(0.84*scale+0.29)} ps={2*(0.84*scale+0.29)}
XM16 QB Q VDD VDD sky130_fd_pr__pfet_01v8 W={0.84*scale} L=0.5 nf=1 ad={0.29*0.84*scale} as={0.29*0.84*scale} pd={2*(0.84*scale+0.29)} ps={2*(0.84*scale+0.29)}
XM17 QB XN SQB VSS sky130_fd_pr__nfet_01v8 W={0.84*scale} L=0.15 nf=1 ad={0.29*0.84*scale} as={0.29*0.84*scale} pd={2*(0.84*scale+0.29)} ps={2*(0.84*scale+0.29)}
XM18 SQB Q VSS VSS sky130_fd_pr__nfet_01v8 W={0.84*scale} L=0.15 nf=1 ad={0.29*0.84*scale} as={0.29*0.84*scale} pd={2*(0.84*scale+0.29)} ps={2*(0.84*scale+0.29)}

* kickback cancellation: dummy channels on each input vanish as the tail
* and then the pair's drain fall, returning the charge that the pair draws
XM25 CLK INP CLK VSS sky130_fd_pr__nfet_01v8 W={2*scale} L=1 nf=1 ad={0.29*2*scale} as={0.29*2*scale} pd={2*(2*scale+0.29)} ps={2*(2*scale+0.29)}
XM26 CLK INN CLK VSS sky130_fd_pr__nfet_01v8 W={2*scale} L=1 nf=1 ad={0.29*2*scale} as={0.29*2*scale} pd={2*(2*scale+0.29)} ps={2*(2*scale+0.29)}
XM19 KP INP KP VSS sky130_fd_pr__nfet_01v8 W={3*scale} L=1 nf=1 ad={0.29*3*scale} as={0.29*3*scale} pd={2*(3*scale+0.29)} ps={2*(3*scale+0.29)}
XM20 KN INN KN VSS sky130_fd_pr__nfet_01v8 W={3*scale} L=1 nf=1 ad={0.29*3*scale} as={0.29*3*scale} pd={2*(3*scale+0.29)} ps={2*(3*scale+0.29)}
XM21 KP DP VSS VSS sky130_fd_pr__nfet_01v8 W={0.42*scale} L=0.15 nf=1 ad={0.29*0.42*scale} as={0.29*0.42*scale} pd={2*(0.42*scale+0.29)} ps={2*(0.42*scale+0.29)}
XM22 KP DP VDD VDD sky130_fd_pr__pfet_01v8_hvt W={1*scale} L=0.15 nf=1 ad={0.29*1*scale} as={0.29*1*scale} pd={2*(1*scale+0.29)} ps={2*(1*scale+0.29)}
XM23 KN DN VSS VSS sky130_fd_pr__nfet_01v8 W={0.42*scale} L=0.15 nf=1 ad={0.29*0.42*scale} as={0.29*0.42*scale} pd={2*(0.42*scale+0.29)} ps={2*(0.42*scale+0.29)}
XM24 KN DN VDD VDD sky130_fd_pr__pfet_01v8_hvt W={1*scale} L=0.15 nf=1 ad={0.29*1*scale} as={0.29*1*scale} pd={2*(1*scale+0.29)} ps={2*(1*scale+0.29)}

* wire loads, estimated
Cw_tail TAIL VSS 2f
Cw_dp DP VSS 2f
Cw_dn DN VSS 2f
Cw_xp XP VSS 3f
Cw_xn XN VSS 3f
Cw_qb QB VSS 2f
Cw_sq SQ VSS 1f
Cw_sqb SQB VSS 1f
Cw_kp KP VSS 1f
Cw_kn KN VSS 1f
.ends comparator
