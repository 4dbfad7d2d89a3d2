Slavant replica chain and servos: start-up from 0 V and settled bias
* ============================================================================
* chain_reference.sp  Replica servos converge from a cold start
* ============================================================================
.include analog/bias.spice
.include analog/ptat.spice
.include analog/reference.spice
.include analog/vr_generator.spice

* ----------------------------------------------------------------------------
* Supply ramp from 0 V, bias current and REF through real impedances
* ----------------------------------------------------------------------------
Vdd    vdd   0 pwl(0 0 20u {vdd})
Ibias  vdd   ibias 1u
Xbias  ibias pb nb iref vdd 0 bias
Vref   refs  0 pwl(0 0 20u 0.9)
Rref   refs  ref 1k
* reset held low for the first 100 us, as the pin table requires, then released
Vrstb  rstbs 0 pwl(0 0 100u 0 100.1u {vdd})
Rrstb  rstbs rstb 1k
Xref   iref ref vc vdg pl vf pf pb nb rstb vdd 0 reference

* ----------------------------------------------------------------------------
* Loads on VDG and PL: the main conditioning stage and adaptive stage
* ----------------------------------------------------------------------------
Vfe    fes   0 0.68
Rfe    fes   fe 10k
Xcond  fe co vc vdg pf vdd 0 conditioning
Xgain  co vrm out pl vf vdd 0 adaptive_gain
Vvr    vrm   0 0.9
Cout   out   0 2p

.control
set num_threads=1
save v(vdg) v(pl) v(xref.outr) v(xref.co) v(xref.xrail.ct) v(ref) v(vc) v(xref.vcr) v(xref.vdgr)
tran 0.2u 400u 0 0.5u
meas tran vdg_v  find v(vdg) at=400u
meas tran pl_v   find v(pl) at=400u
meas tran out_v  find v(xref.outr) at=400u
meas tran vdg_e  find v(vdg) at=350u
meas tran pl_e   find v(pl) at=350u
meas tran out_e  find v(xref.outr) at=350u
meas tran co_v   find v(xref.co) at=400u
meas tran ct_v   find v(xref.xrail.ct) at=400u
meas tran vc_v   find v(vc) at=400u
meas tran vcr_v  find v(xref.vcr) at=400u
meas tran vc_e   find v(vc) at=350u
if ( vdg_v = 0 ) or ( pl_v = 0 ) or ( out_v = 0 )
  echo "measurement failed"
  quit 1
end
let drift_mv = 1000*max(abs(vdg_v - vdg_e), max(abs(pl_v - pl_e), abs(out_v - out_e)))
let co_err_mv = 1000*(co_v - ct_v)
echo "vdg_v = $&vdg_v"
echo "pl_v = $&pl_v"
echo "out_v = $&out_v"
echo "co_err_mv = $&co_err_mv"
let vc_err_mv = 1000*(vc_v - vcr_v)
let vc_drift_mv = 1000*abs(vc_v - vc_e)
echo "vc_v = $&vc_v"
echo "vc_err_mv = $&vc_err_mv"
echo "vc_drift_mv = $&vc_drift_mv"
echo "drift_mv = $&drift_mv"
.endc
.end
