Slavant adaptive stage: R_out, Gm, tau_OUT, device margins and supply ripple
* ============================================================================
* adaptive_stage.sp  Adaptive stage figures at four photocurrents
* ============================================================================
* R_out from a test current into OUT, Gm as the stage gain over R_out, tau_OUT
* from the corner of OUT's impedance with the 2 pF load, the load's saturation
* margin (V_SD - V_dsat, budget 50 mV), the VR-gated device's V_DS/V_dsat
* (budget 0.5), and a 1 kHz ripple on VDD against OUT (budget -30 dB).
.include analog/bias.spice
.include analog/reference.spice
.include analog/adaptive_core.spice

* ----------------------------------------------------------------------------
* Supplies, bias, REF and the replica servos
* ----------------------------------------------------------------------------
Vdd    vdd   0 dc {vdd} ac 0
Ibias  vdd   ibias 1u
Xbias  ibias pb nb iref vdd 0 bias
Vref   refs  0 0.9
Rref   refs  ref 1k
Xref   iref ref vc vdg pl vf pb nb rstb vdd 0 reference

* ----------------------------------------------------------------------------
* Main front end sets FE: photodiode as a current with 1 pF and 1 GOhm
* ----------------------------------------------------------------------------
Iph    in    0 dc 1u ac 1n
Cpd    in    0 1p
Rpd    in    0 1G
Xfe    in fe fe pb vdd 0 front_end

* ----------------------------------------------------------------------------
* Chain under test, reset released, trim DAC at code 16, 2 pF at OUT
* ----------------------------------------------------------------------------
Vrstb  rstbs 0 {vdd}
Rrstb  rstbs rstb 1k
Xcond  fe co vc vdg pb nb vdd 0 conditioning
Xcore  co fe out vr pl vf rstb pb nb vdd 0 adaptive_core
Xd1  0 out pb vdd 0 dac_unit
Xd2  0 out pb vdd 0 dac_unit
Xd3  0 out pb vdd 0 dac_unit
Xd4  0 out pb vdd 0 dac_unit
Xd5  0 out pb vdd 0 dac_unit
Xd6  0 out pb vdd 0 dac_unit
Xd7  0 out pb vdd 0 dac_unit
Xd8  0 out pb vdd 0 dac_unit
Xd9  0 out pb vdd 0 dac_unit
Xd10 0 out pb vdd 0 dac_unit
Xd11 0 out pb vdd 0 dac_unit
Xd12 0 out pb vdd 0 dac_unit
Xd13 0 out pb vdd 0 dac_unit
Xd14 0 out pb vdd 0 dac_unit
Xd15 0 out pb vdd 0 dac_unit
Xd16 0 out pb vdd 0 dac_unit
Cout   out   0 2p
Itest  0     out   dc 0 ac 0

.control
set num_threads=1
foreach tag 10n 100n 1u 10u
  alter iph dc = $tag
  alter @iph[acmag] = 1n
  alter @itest[acmag] = 0
  alter @vdd[acmag] = 0
  op
  if ( v(out) = 0 )
    echo "operating point failed"
    quit 1
  end
  let sd = abs(@m.xcore.xgain.xmp.msky130_fd_pr__pfet_01v8_lvt[vds])
  let sdsat = abs(@m.xcore.xgain.xmp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let margin = (sd - sdsat)*1000
  let ds = @m.xcore.xgain.xmr.msky130_fd_pr__nfet_01v8[vds]
  let dsat = @m.xcore.xgain.xmr.msky130_fd_pr__nfet_01v8[vdsat]
  let ratio = ds/dsat
  let idl = abs(@m.xcore.xgain.xmp.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
  let id1 = abs(@m.xcore.xgain.xm1.msky130_fd_pr__nfet_01v8[id])*1e6
  let gmid1 = @m.xcore.xgain.xm1.msky130_fd_pr__nfet_01v8[gm]/@m.xcore.xgain.xm1.msky130_fd_pr__nfet_01v8[id]
  let vs = v(xcore.xgain.s)
  echo "out_{$tag}_v = $&v(out)"
  echo "load_margin_{$tag}_mv = $&margin"
  echo "triode_ratio_{$tag} = $&ratio"
  echo "load_ua_{$tag} = $&idl"
  echo "input_ua_{$tag} = $&id1"
  echo "input_gmid_{$tag} = $&gmid1"
  echo "vs_{$tag}_v = $&vs"
  echo "vr_{$tag}_v = $&v(vr)"
  echo "vf_v = $&v(vf)"
  echo "co_{$tag}_v = $&v(co)"
  echo "pl_v = $&v(pl)"
  ac lin 1 1k 1k
  let stage = mag(v(out))/mag(v(co))
  let hc = v(out)/v(co)
  let hre = real(hc)
  let him = imag(hc)
  set hre = "$&hre"
  set him = "$&him"
  set stage_s = "$&stage"
  alter @iph[acmag] = 0
  alter @itest[acmag] = 1
  ac dec 20 1k 100meg
  let z = mag(v(out))
  let r0 = z[0]
  let zrel = z/r0
  meas ac fc when zrel=0.70711 fall=1
  if ( fc = 0 )
    echo "measurement failed"
    quit 1
  end
  let rout = r0/1000
  let gm = $stage_s/r0*1e6
  let tau = 1e6/(2*pi*fc)
  echo "stage_gain_{$tag} = $stage_s"
  echo "r_out_{$tag}_kohm = $&rout"
  echo "gm_{$tag}_us = $&gm"
  echo "tau_out_{$tag}_us = $&tau"
  alter @itest[acmag] = 0
  alter @vdd[acmag] = 1
  ac lin 1 1k 1k
  let ripple = 20*log10(mag(v(out)))
  let pripple = 20*log10(mag(v(pl)))
  echo "ripple_{$tag}_db = $&ripple"
  let cripple = 20*log10(mag(v(co)))
  let own = 20*log10(mag(v(out) - ($hre + j($him))*v(co)))
  echo "pl_ripple_{$tag}_db = $&pripple"
  echo "co_ripple_{$tag}_db = $&cripple"
  echo "stage_ripple_{$tag}_db = $&own"
  let rout = 20*log10(mag(v(xref.outr)))
  echo "replica_ripple_{$tag}_db = $&rout"
end
.endc
.end
