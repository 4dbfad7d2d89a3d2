Slavant chain gain from FE to OUT at four photocurrents
* ============================================================================
* chain_gain.sp  Conditioning and adaptive core, gain at 1 kHz and OUT level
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
save v(fe) v(co) v(out) v(vr) v(vdg) v(pl)
foreach tag 10n 100n 1u 10u
  alter iph dc = $tag
  op
  if ( v(out) = 0 )
    echo "operating point failed"
    quit 1
  end
  let fe_dc = v(fe)
  let out_dc = v(out)
  let co_dc = v(co)
  set co_s = $&co_dc
  let vr_dc = v(vr)
  set fe_s = $&fe_dc
  set out_s = $&out_dc
  set vr_s = $&vr_dc
  ac lin 1 1k 1k
  let gain = mag(v(out))/mag(v(fe))
  let cond = mag(v(co))/mag(v(fe))
  let stage = mag(v(out))/mag(v(co))
  echo "fe_{$tag}_v = $fe_s"
  echo "out_{$tag}_v = $out_s"
  echo "co_{$tag}_v = $co_s"
  echo "vr_{$tag}_v = $vr_s"
  echo "gain_{$tag} = $&gain"
  echo "cond_gain_{$tag} = $&cond"
  echo "stage_gain_{$tag} = $&stage"
end
.endc
.end
