Slavant VR low-pass pole and DC cancellation share k
* ============================================================================
* vr_pole.sp  Pole of the VR path and its share k of the DC change
* ============================================================================
.include analog/bias.spice
.include analog/ptat.spice
.include analog/reference.spice
.include analog/adaptive_core.spice

* ----------------------------------------------------------------------------
* Chain around the core, and the photocurrent with a small AC part
* ----------------------------------------------------------------------------
.include benches/chain_fixture.inc
Iph    in    0 dc 1u ac 1n

* k = 1 - H(0.01 Hz)/H(1 kHz), H = OUT/FE: at 0.01 Hz the V_R path passes, at
* 1 kHz its low-pass has removed it, and OUT/FE is flat from 100 Hz to 10 kHz.
* Both transfers are real to within 6 degrees there, and their signs are kept:
* a V_R path that cancels more than the chain's change (k above 1) turns the
* low-frequency transfer negative, which a ratio of magnitudes would read as
* 2 - k.

.control
set num_threads=1
save v(fe) v(vr) v(out)
foreach tag 10n 1u 10u
  alter iph dc = $tag
  ac dec 20 0.01 100k
  let hvr = mag(v(vr))/mag(v(fe))
  let rel = hvr/hvr[0]
  let hout = real(v(out)/v(fe))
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
