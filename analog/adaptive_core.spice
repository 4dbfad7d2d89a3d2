* ============================================================================
* adaptive_core.spice  Adaptive gain stage and its VR generator
* ============================================================================
.subckt adaptive_core CO FE OUT VR PL VF RSTB PB NB VDD VSS

Xgain CO VR OUT PL VF VDD VSS adaptive_gain
Xvr   FE VR RSTB PB NB VDD VSS vr_generator
.ends adaptive_core
