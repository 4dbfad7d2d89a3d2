Slavant chain gain from FE to OUT at four photocurrents
* ============================================================================
* chain_gain.sp  Conditioning and adaptive core, gain at 1 kHz and OUT level
* ============================================================================
.include analog/bias.spice
.include analog/ptat.spice
.include analog/reference.spice
.include analog/adaptive_core.spice

* ----------------------------------------------------------------------------
* Chain around the core, and the photocurrent at 1 uA with a small AC part
* ----------------------------------------------------------------------------
.include benches/chain_fixture.inc
Iph    in    0 dc 1u ac 1n

* FE's signal for 5 % contrast is 0.05 I times FE's response to the AC part
* at 1 kHz, in mV peak; times the gain it estimates the output amplitude.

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
  let fe_signal = 0.05*@iph[dc]*mag(v(fe))/@iph[acmag]*1000
  echo "fe_{$tag}_v = $fe_s"
  echo "out_{$tag}_v = $out_s"
  echo "co_{$tag}_v = $co_s"
  echo "vr_{$tag}_v = $vr_s"
  echo "gain_{$tag} = $&gain"
  echo "fe_signal_{$tag}_mv = $&fe_signal"
  echo "cond_gain_{$tag} = $&cond"
  echo "stage_gain_{$tag} = $&stage"
end
.endc
.end
