* ============================================================================
* slavant.spice  Slavant top level, instances only
* ============================================================================

* trim logic is not a leaf of the library: its d_cosim image path needs $ROOT
.include analog/trim_logic.spice

* ----------------------------------------------------------------------------
* Top: analog body and trim logic
* ----------------------------------------------------------------------------
.subckt slavant VDD VSS IN OUT REF IBIAS CLK RST_N DONE
Xanalog VDD VSS IN OUT REF IBIAS CLKC RSTB CMP D0 D1 D2 D3 D4 slavant_analog
Xlogic  CLK RST_N CMP D0 D1 D2 D3 D4 DONE CLKC RSTB VDD VSS trim_logic

* wire loads, estimated
Cw_cmp  CMP  VSS 3f
Cw_clkc CLKC VSS 5f
Cw_rstb RSTB VSS 10f
Cw_d0   D0   VSS 5f
Cw_d1   D1   VSS 5f
Cw_d2   D2   VSS 5f
Cw_d3   D3   VSS 5f
Cw_d4   D4   VSS 5f
.ends slavant

* ----------------------------------------------------------------------------
* Analog body: every analog block, trim code as ports
* ----------------------------------------------------------------------------
.subckt slavant_analog VDD VSS IN OUT REF IBIAS CLKC RSTB CMP D0 D1 D2 D3 D4
Xbias IBIAS PB NB IREF VDD VSS bias
Xfe   IN FE FE PB VDD VSS front_end
Xcond FE CO VC VDG PF VDD VSS conditioning
Xcore CO FE OUT VR PL VF RSTB PB NB VDD VSS adaptive_core
Xref  IREF REF VC VDG PL VF PF PB NB RSTB VDD VSS reference
Xdac  D0 D1 D2 D3 D4 OUT PB VDD VSS trim_dac
Xcmp  CLKC OUT REF CMP VDD VSS comparator

* wire loads, estimated
Cw_fe   FE   VSS 10f
Cw_co   CO   VSS 5f
Cw_out  OUT  VSS 15f
Cw_vc   VC   VSS 10f
Cw_vdg  VDG  VSS 10f
Cw_vf   VF   VSS 5f
Cw_pf   PF   VSS 10f
Cw_pl   PL   VSS 10f
Cw_pb   PB   VSS 20f
Cw_nb   NB   VSS 20f
Cw_iref IREF VSS 5f
.ends slavant_analog
