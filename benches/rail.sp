Slavant conditioning rail VC and degeneration gate VDG: budgets and noise
* ============================================================================
* rail.sp  Conditioning stage on its two loops, at four photocurrents
* ============================================================================
.include analog/bias.spice
.include analog/ptat.spice
.include analog/reference.spice
.include analog/adaptive_core.spice

* ----------------------------------------------------------------------------
* Supplies, bias, REF through 10 kOhm, reset released
* ----------------------------------------------------------------------------
Vdd    vdd   0 {vdd}
Ibias  vdd   ibias 1u
Xbias  ibias pb nb irefb vdd 0 bias
* 0 V probe on the replica's photocurrent
Viref  iref  irefb 0
Vref   refs  0 0.9
Rref   refs  ref 10k
Vrstb  rstbs 0 {vdd}
Rrstb  rstbs rstb 1k
Xref   iref ref vc vdg pl vf pf pb nb rstb vdd 0 reference

* ----------------------------------------------------------------------------
* Main front end, conditioning stage and adaptive core (the real CO load)
* ----------------------------------------------------------------------------
Iph    in    0 dc 1u ac 0
Cpd    in    0 1p
Rpd    in    0 1G
Xfe    in fe fe pb vdd 0 front_end
Xcond  fe co vc vdg pf vdd 0 conditioning
Xcore  co fe out vr pl vf rstb pb nb vdd 0 adaptive_core
Cout   out   0 2p
* 1 kHz probe current into VC, for its impedance
Ivc    0     vc  dc 0 ac 0

* ----------------------------------------------------------------------------
* Noise: a copy of the stage driven from an FE source, on the real VC and VDG,
* and a second copy on noiseless sources at the same DC levels. The difference
* of their FE-referred noise is the rail's and VDG's share.
* ----------------------------------------------------------------------------
Vfen   fen   0 dc {vdd} ac 0
* held at VDD (input off) until the noise run, so that it loads VC only then
Xcn1   fen co1 vc vdg pf vdd 0 conditioning
Vvcq   vcq   0 dc 1.2
Vvdgq  vdgq  0 dc 0.5
Xcn2   fen co2 vcq vdgq pf vdd 0 conditioning

.control
set num_threads=1
let p_in = @m.xcond.xmi.msky130_fd_pr__pfet_01v8_lvt[id]
save all @m.xcond.xmi.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcond.xmd.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xcond.xmd.msky130_fd_pr__pfet_01v8_lvt[id]

* ---- 1 uA, the trim point: replica accuracy, rail levels ----
op
if ( v(vc) = 0 )
  echo "operating point failed"
  quit 1
end
let iref_na = 1e9*i(viref)
let iref_err = 100*(iref_na/250 - 1)
let fe_err = 1000*(v(xref.fe) - v(fe))
let i_trim = abs(@m.xcond.xmi.msky130_fd_pr__pfet_01v8_lvt[id])
let i_trim_u = 1e6*i_trim
let r_deg = (v(vc) - v(xcond.s))/i_trim
let vcr_err = 1000*(v(vc) - v(xref.vcr))
let vdg_err = 1000*(v(vdg) - v(xref.vdgr))
let d0 = v(xref.vcr) - v(xref.xcond.s)
let rfe = v(fe)
let rvc = v(vc)
let rvdg = v(vdg)
set fe_1u = $&rfe
set vc_1u = $&rvc
set vdg_1u = $&rvdg
let rt_err = 100*((v(xref.vcr) - v(xref.xrail.dt))/(v(xref.vcr) - v(xref.xrail.yt)) - 1)
let idd = -1e6*i(vdd)
echo "iref_na = $&iref_na"
echo "iref_err_pct = $&iref_err"
echo "fe_replica_err_mv = $&fe_err"
echo "i_trim_ua = $&i_trim_u"
set itu = $&i_trim_u
echo "d0_v = $&d0"
let r_deg_k = r_deg/1000
echo "r_deg_kohm = $&r_deg_k"
set rdk = $&r_deg_k
echo "vc_replica_err_mv = $&vcr_err"
echo "vdg_replica_err_mv = $&vdg_err"
echo "triode_vs_poly_err_pct = $&rt_err"
echo "supply_1u_ua = $&idd"
let gate_lo = v(xref.xrail.gm)
let gate_hi = v(vdd) - v(xref.xrail.gm)
let gate_m = 1000*min(gate_lo, gate_hi)
echo "vc_gate_margin_mv = $&gate_m"

* VC impedance at 1 kHz against the degeneration resistance
alter ivc acmag = 1
ac lin 1 1k 1k
let zvc = mag(v(vc))/1000
let zrel = zvc/$rdk
echo "zvc_kohm = $&zvc"
echo "zvc_over_rdeg = $&zrel"
setplot const
alter ivc acmag = 0
alter iph acmag = 1n

* ---- four photocurrents ----
let worst_ratio = 0
let worst_ratio_10n = 0
let worst_hd = 10
let worst_vdg = 10
foreach tag 10n 100n 1u 10u
  alter iph dc = $tag
  op
  let hd = 1000*(v(vdd) - v(vc))
  let vsd = v(vc) - v(xcond.d)
  let ratio = vsd/abs(@m.xcond.xmd.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let ii = abs(@m.xcond.xmi.msky130_fd_pr__pfet_01v8_lvt[id])
  let vdgm = 1000*min(v(vdg), v(vdd) - v(vdg))
  let idd = -1e6*i(vdd)
  set hd_s = $&hd
  set ratio_s = $&ratio
  let ii = 1e6*ii
  set ii_s = $&ii
  set vdgm_s = $&vdgm
  set idd_s = $&idd
  ac lin 1 1k 1k
  let cg = mag(v(co))/mag(v(fe))
  echo "vdd_vc_{$tag}_mv = $hd_s"
  echo "deg_vsd_vdsat_{$tag} = $ratio_s"
  echo "i_in_{$tag}_ua = $ii_s"
  echo "vdg_margin_{$tag}_mv = $vdgm_s"
  echo "cond_gain_{$tag} = $&cg"
  echo "supply_{$tag}_ua = $idd_s"
  setplot const
end
let i_rel = $ii_s/$itu
echo "i_in_10u_over_trim = $&i_rel"

* ---- noise of the rail and VDG, referred to FE, 10 Hz to 10 kHz ----
alter iph dc = 1u
alter iph acmag = 0
alter vfen dc = $fe_1u
alter vvcq dc = $vc_1u
alter vvdgq dc = $vdg_1u
alter vfen acmag = 1
ac lin 1 1k 1k
let g1 = mag(v(co1))
set g1s = $&g1
noise v(co1) vfen dec 20 10 10k
let n1 = 1e6*onoise_total
set n1s = $&n1
noise v(co2) vfen dec 20 10 10k
let n2 = 1e6*onoise_total
set n2s = $&n2
* both copies carry their own devices' noise alike; the difference at the
* output, over the gain of the copy on the real rail, is the rail's and VDG's
let stage = $n1s/$g1s
let share = sqrt(abs($n1s^2 - $n2s^2))/$g1s
echo "noise_stage_uv = $&stage"
echo "noise_rail_vdg_uv = $&share"
.endc
.end
