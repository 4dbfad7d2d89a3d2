* ============================================================================
* conditioning.spice  PMOS degenerated common source and source follower
* ============================================================================
* Every scaled device keeps its finger width and scales nf, so the
* quarter-scale replica is built from the same fingers as the main stage.
.subckt conditioning FE CO VC VDG PB NB VDD VSS scale=1

* common source, gain falls as FE rises
XMI X FE S VDD sky130_fd_pr__pfet_01v8_lvt W={2.4*scale} L=2 nf={4*scale}
+ ad={0.696*scale} as={0.696*scale} pd={7.12*scale} ps={7.12*scale}
* gm/ID 6 at 3 uA, near square law
XMD S VDG VC VDD sky130_fd_pr__pfet_01v8_lvt W={2.4*scale} L=2 nf={4*scale}
+ ad={0.696*scale} as={0.696*scale} pd={7.12*scale} ps={7.12*scale}
* triode degeneration, gate from the replica servo
XMB S NB VSS VSS sky130_fd_pr__nfet_01v8 W={24*scale} L=4 nf={8*scale}
+ ad={6.96*scale} as={6.96*scale} pd={52.64*scale} ps={52.64*scale}
* 12 uA bleeder, keeps the source low impedance
XRL X VSS VSS sky130_fd_pr__res_high_po_0p35 l={(23.12/scale-0.96)/0.995}
* 23 kOhm load, X near 75 mV at 1 uA; 0.96 kOhm of end resistance is
* taken out so the quarter-scale copy is exactly four times larger

* follower, lifts X by one V_SG
XMF VSS X CO CO sky130_fd_pr__pfet_01v8_lvt W={7.2*scale} L=2 nf={8*scale}
+ ad={2.088*scale} as={2.088*scale} pd={19.04*scale} ps={19.04*scale}
* gm/ID 8 at 4 uA, body to source; 0.9 um fingers avoid a failing bin
XMFS CO PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W={16*scale} L=4 nf={16*scale}
+ ad={4.64*scale} as={4.64*scale} pd={41.28*scale} ps={41.28*scale}
* 4 uA from PB

* wire loads, estimated
Cw_x X VSS 3f
Cw_s S VSS 2f
.ends conditioning
