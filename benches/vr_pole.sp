Slavant VR low-pass pole and DC cancellation share k
* ============================================================================
* vr_pole.sp  Pole of the VR path and its share k of the DC change
* ============================================================================
.include analog/bias.spice
.include analog/reference.spice
.include analog/adaptive_core.spice

* ----------------------------------------------------------------------------
* Supplies, bias, REF and the replica servos
* ----------------------------------------------------------------------------
Vdd    vdd   0 {vdd}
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

.control
set num_threads=1
save v(fe) v(vr) v(out)
foreach tag 10n 1u 10u
  alter iph dc = $tag
  ac dec 20 0.01 100k
  let hvr = mag(v(vr))/mag(v(fe))
  let rel = hvr/hvr[0]
  let hout = mag(v(out))/mag(v(fe))
  meas ac fp when rel=0.70711 fall=1
  meas ac hout_low find hout at=0.01
  meas ac hout_mid find hout at=1k
  if ( fp = 0 ) or ( hout_mid = 0 )
    echo "measurement failed"
    quit 1
  end
  let k = 1 - hout_low/hout_mid
  let avr = hvr[0]
  echo "vr_pole_{$tag}_hz = $&fp"
  echo "k_{$tag} = $&k"
  echo "vr_gain_{$tag} = $&avr"
end
.endc
.end
