Slavant front-end and servo loop stability
* ============================================================================
* loop.sp  Loop gain and phase margin by Tian's method
* ============================================================================
.include analog/bias.spice
.include analog/front_end.spice
.include analog/conditioning.spice
.include analog/servo.spice
.include analog/ptat.spice
.include analog/reference.spice
.include analog/vr_generator.spice
.include benches/reference_probed.inc

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
Vdd    vdd   0 {vdd}
Ibias  vdd   ibias 1u
Xbias  ibias pb nb iref vdd 0 bias

* ----------------------------------------------------------------------------
* Reference block itself: VC and VDG for the main conditioning stage, and its
* PL, PF and VF loops, each broken at its servo's output (PLRS, PFRS, VFRS)
* by a probe pair. reference_probed is analog/reference.spice's reference with
* those three nets brought out (scripts/loop_probes.py). The main adaptive
* stage is not in this bench; in reset, when the bypass switches tie PL and
* VF to the loops, its load's and fixed-gate device's gates hang on them, so
* devices of those sizes stand in as gate capacitance.
* ----------------------------------------------------------------------------
Vref   refs  0 0.9
Rref   refs  ref 10k
Xref   iref ref vc vdg pl vf pf pb nb rstb vdd 0 plrs plr pfrs pfr vfrs vfr
+ reference_probed
Vrstb  rstbs 0 {vdd}
Rrstb  rstbs rstb 1k
Vpl    plr   plrs dc 0 ac 0
Ipl    0     plrs dc 0 ac 0
Vpf    pfr   pfrs dc 0 ac 0
Ipf    0     pfrs dc 0 ac 0
Vpv    vfr   vfrs dc 0 ac 0
Ipv    0     vfrs dc 0 ac 0
XMPg   vdd   pl   vdd vdd sky130_fd_pr__pfet_01v8_lvt W=224 L=8 nf=28
+ ad=64.96 as=64.96 pd=464.24 ps=464.24
XMFg   0     vf   0   0   sky130_fd_pr__nfet_01v8 W=5.4 L=10 nf=6
+ ad=1.566 as=1.566 pd=14.28 ps=14.28

* ----------------------------------------------------------------------------
* Main front end: photodiode (DC current, 1 pF, 1 GOhm), conditioning load
* and the top level's FE wire, loop broken between FE and FB. The V_R
* generator's input, also on FE, is not yet modelled.
* ----------------------------------------------------------------------------
Iph    in    0 10n
Cpd    in    0 1p
Rpd    in    0 1G
Xdut   in fe fb pb vdd 0 front_end
Xcond  fe co vc vdg pf vdd 0 conditioning
Cco    co    0 20f
Cwfe   fe    0 10f
Vpm    fb    fe  dc 0 ac 0
Ipm    0     fe  dc 0 ac 0

* ----------------------------------------------------------------------------
* The reference's replica front end and its two bias loops, built again from
* the same subcircuits (front_end at quarter scale, conditioning, vc_rail) so
* that each loop can be broken: the replica FE between FE and FB, the rail
* loop between the replica's CO and the servo's sense input COS, the VDG loop
* between its servo's output VDGS and the gates on VDGR. The
* replica photocurrent is a 250 nA source here; 60 fF stands for the replica
* adaptive stage's input on CO.
* ----------------------------------------------------------------------------
Irep   inr   0 250n
Xrep   inr fer fbr pb vdd 0 front_end scale=0.25
Vpr    fbr   fer dc 0 ac 0
Ipr    0     fer dc 0 ac 0
Xcrep  fer cor vcr vdgr pf vdd 0 conditioning
Ccor   cor   0 60f
Xrail  ref cos vdgs vcr vdgr vcl vdgl pf pb nb rstl vdd 0 vc_rail
Vrstl  rstl  0 {vdd}
Vpc    cos   cor dc 0 ac 0
Ipc    0     cor dc 0 ac 0
Vpd    vdgr  vdgs dc 0 ac 0
Ipd    0     vdgs dc 0 ac 0

* ----------------------------------------------------------------------------
* Servo in unity feedback: 1 pF and the PMOS load gates of the main and
* replica adaptive stages; INP from a 10 kOhm source
* ----------------------------------------------------------------------------
Vcm    cm    0 0.9
Rcm    cm    inp 10k
Xsrv   inp inn sout pb vdd 0 servo
XCs    sout  0 sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
XMg    vdd sout vdd vdd sky130_fd_pr__pfet_01v8 W=7.5 L=0.42 nf=2 ad=2.175 as=2.175 pd=16.16 ps=16.16
Vps    inn   sout dc 0 ac 0
Ips    0     sout dc 0 ac 0

* Tian's method, for each loop: run A injects Vp (ac 1), run B injects Ip
* (ac 1). Every other probe stays at ac 0, since the loops share PB, NB and
* VDG and a live source in one disturbs the others. With T_v = -v(a)/v(b) from run A and i = current from a to b in
* run B, the loop gain is T = (T_v (1 - i) - i) / (T_v i + 1 + i), which is
* positive real at low frequency for negative feedback.

.control
set num_threads=1
save v(fe) v(fb) i(vpm) v(fer) v(fbr) i(vpr) v(sout) v(inn) i(vps) v(vdd)
+ v(cor) v(cos) i(vpc) v(vdgs) v(vdgr) i(vpd)
+ v(plrs) v(plr) i(vpl) v(pfrs) v(pfr) i(vpf) v(vfrs) v(vfr) i(vpv) v(xrail.gr)
op
let vddn = v(vdd)
set vddv = $&vddn
setplot const

let pm_least = 1000
let pm_10n = -1
let pm_10u = -1
let gain_10n = -1
let gain_10u = -1
let gain_max = 0

* every loop's output, its least distance from either rail over the runs, in
* mV: the front end's FE at 10 nA and 10 uA, the replica's FE, and each servo's
* output in normal mode and reset. A servo at its rail is an open loop, whatever
* its margin reads.
let rail_fe = 1e9
let rail_rep = 1e9
let rail_gr = 1e9
let rail_vdgs = 1e9
let rail_plr = 1e9
let rail_pfr = 1e9
let rail_vfr = 1e9

* ---- main front end, ten currents a decade ----
let k = 0
while k <= 30
  let ival = 1e-8*10^(k/10)
  alter iph dc = $&ival
  if (k = 0) | (k = 30)
    op
    let lv = min(v(fe), v(vdd) - v(fe))*1000
    set lvv = $&lv
    setplot const
    if $lvv < rail_fe
      let rail_fe = $lvv
    end
  end
  alter vpm acmag = 1
  alter ipm acmag = 0
  ac dec 40 10 10g
  set pa = $curplot
  alter vpm acmag = 0
  alter ipm acmag = 1
  ac dec 40 10 10g
  set pb = $curplot
  let ip = -i(vpm)
  let tv = -{$pa}.v(fe)/{$pa}.v(fb)
  let t = (tv*(1 - ip) - ip)/(tv*ip + 1 + ip)
  let tmag = mag(t)
  let tph = cph(t)*180/pi
  let ugf1 = -1
  let ugf2 = -1
  meas ac ugf1 when tmag=1 fall=1
  meas ac ugf2 when tmag=1 fall=last
  if (ugf1 <= 0) | (ugf2 <= 0)
    echo "loop: no unity-gain crossing at $&ival A"
    quit 1
  end
  let ph1 = 1000
  let ph2 = 1000
  meas ac ph1 find tph at=ugf1
  meas ac ph2 find tph at=ugf2
  if (ph1 > 999) | (ph2 > 999)
    echo "loop: phase not found at $&ival A"
    quit 1
  end
  let pm = 180 + min(ph1, ph2)
  let g0 = tmag[0]
  set pmv = $&pm
  set g0v = $&g0
  setplot const
  destroy $pa $pb
  if k = 0
    let pm_10n = $pmv
    let gain_10n = $g0v
  end
  if k = 30
    let pm_10u = $pmv
    let gain_10u = $g0v
  end
  if $pmv < pm_least
    let pm_least = $pmv
  end
  let k = k + 1
end
alter iph dc = 10n
alter ipm acmag = 0

* ---- replica at 250 nA ----
op
let lv = min(v(fer), v(vdd) - v(fer))*1000
set lvv = $&lv
setplot const
let rail_rep = $lvv
alter vpr acmag = 1
alter ipr acmag = 0
ac dec 40 10 10g
set pa = $curplot
alter vpr acmag = 0
alter ipr acmag = 1
ac dec 40 10 10g
set pb = $curplot
let ip = -i(vpr)
let tv = -{$pa}.v(fer)/{$pa}.v(fbr)
let t = (tv*(1 - ip) - ip)/(tv*ip + 1 + ip)
let tmag = mag(t)
let tph = cph(t)*180/pi
let ugf1 = -1
let ugf2 = -1
meas ac ugf1 when tmag=1 fall=1
meas ac ugf2 when tmag=1 fall=last
if (ugf1 <= 0) | (ugf2 <= 0)
  echo "loop: no unity-gain crossing in the replica"
  quit 1
end
let ph1 = 1000
let ph2 = 1000
meas ac ph1 find tph at=ugf1
meas ac ph2 find tph at=ugf2
if (ph1 > 999) | (ph2 > 999)
  echo "loop: replica phase not found"
  quit 1
end
let pm = 180 + min(ph1, ph2)
let g0 = tmag[0]
set pmv = $&pm
set g0v = $&g0
setplot const
destroy $pa $pb
alter ipr acmag = 0
let pm_replica = $pmv
let gain_replica = $g0v

* ---- servo in unity feedback, across its input range ----
let servo_least = 1000
foreach vc 0.7 0.9 1.1
  alter vcm dc = $vc
  alter vps acmag = 1
  alter ips acmag = 0
  ac dec 40 10 10g
  set pa = $curplot
  alter vps acmag = 0
  alter ips acmag = 1
  ac dec 40 10 10g
  set pb = $curplot
  let ip = -i(vps)
  let tv = -{$pa}.v(sout)/{$pa}.v(inn)
  let t = (tv*(1 - ip) - ip)/(tv*ip + 1 + ip)
  let tmag = mag(t)
  let tph = cph(t)*180/pi
  let ugf1 = -1
  let ugf2 = -1
  meas ac ugf1 when tmag=1 fall=1
  meas ac ugf2 when tmag=1 fall=last
  if (ugf1 <= 0) | (ugf2 <= 0)
    echo "loop: no unity-gain crossing in the servo at $vc V"
    quit 1
  end
  let ph1 = 1000
  let ph2 = 1000
  meas ac ph1 find tph at=ugf1
  meas ac ph2 find tph at=ugf2
  if (ph1 > 999) | (ph2 > 999)
    echo "loop: servo phase not found at $vc V"
    quit 1
  end
  let pm = 180 + min(ph1, ph2)
  set pmv = $&pm
  setplot const
  destroy $pa $pb
  if $pmv < servo_least
    let servo_least = $pmv
  end
end

* ---- rail VC loop and VDG loop, normal mode and reset (RSTB low) ----
let rail_least = 1000
let vdg_least = 1000
let gain_rail = 1e9
let gain_vdg = 1e9
foreach mode 1 0
  if $mode = 0
    alter vrstl dc = 0
  end
  op
  let lg = min(v(xrail.gr), v(vdd) - v(xrail.gr))*1000
  let ld = min(v(vdgs), v(vdd) - v(vdgs))*1000
  set lgv = $&lg
  set ldv = $&ld
  setplot const
  if $lgv < rail_gr
    let rail_gr = $lgv
  end
  if $ldv < rail_vdgs
    let rail_vdgs = $ldv
  end
  foreach li 1 2
    if $li = 1
      set lp = c
      set na = cor
      set nb = cos
    else
      set lp = d
      set na = vdgs
      set nb = vdgr
    end
    alter vp{$lp} acmag = 1
    alter ip{$lp} acmag = 0
    ac dec 40 0.01 10g
    set pa = $curplot
    alter vp{$lp} acmag = 0
    alter ip{$lp} acmag = 1
    ac dec 40 0.01 10g
    set pb = $curplot
    let ip = -i(vp{$lp})
    let tv = -{$pa}.v($na)/{$pa}.v($nb)
    let t = (tv*(1 - ip) - ip)/(tv*ip + 1 + ip)
    let tmag = mag(t)
    let tph = cph(t)*180/pi
    let ugf1 = -1
    meas ac ugf1 when tmag=1 fall=last
    if (ugf1 <= 0)
      echo "loop: no unity-gain crossing in loop $lp, mode $mode"
      print tmag[0] tmag[100] tmag[200] tmag[300] tmag[400] tmag[460]
      quit 1
    end
    let ph1 = 1000
    meas ac ph1 find tph at=ugf1
    if (ph1 > 999)
      echo "loop: phase not found in loop $lp, mode $mode"
      quit 1
    end
    let pm = 180 + ph1
    let g0 = tmag[0]
    let fu = ugf1
    set pmv = $&pm
    set g0v = $&g0
    set fuv = $&fu
    setplot const
    destroy $pa $pb
    alter ip{$lp} acmag = 0
    echo "loop_{$lp}_mode{$mode}: pm $pmv deg, crossing $fuv Hz, dc gain $g0v"
    if $li = 1
      if $pmv < rail_least
        let rail_least = $pmv
      end
      if $g0v < gain_rail
        let gain_rail = $g0v
      end
    else
      if $pmv < vdg_least
        let vdg_least = $pmv
      end
      if $g0v < gain_vdg
        let gain_vdg = $g0v
      end
    end
  end
end
alter vrstl dc = $vddv
if (rail_least > 999) | (vdg_least > 999)
  echo "loop: a bias loop was not measured"
  quit 1
end

* ---- the reference's PL, PF and VF loops, each broken at its servo's output,
* normal mode and reset (the reference's RSTB low). The PF loop senses PLR,
* so the PL loop's gain includes the PF loop's answer, and the other way round.
* A loop whose gain stays below 1 at every frequency has no crossover: it does
* not regulate, and its margin is printed as 0 deg, so that pm_min_deg and
* loop_stability read it as unmet. gain_pl, gain_pf and gain_vf are each
* loop's least gain at 0.01 Hz over the two modes (the PL loop's still rises
* below that).
let pl_least = 1000
let pf_least = 1000
let vf_least = 1000
let gain_pl = 1e9
let gain_pf = 1e9
let gain_vf = 1e9
foreach mode 1 0
  if $mode = 0
    alter vrstb dc = 0
  end
  op
  let ll = min(v(plrs), v(vdd) - v(plrs))*1000
  let lf = min(v(pfrs), v(vdd) - v(pfrs))*1000
  let lw = min(v(vfrs), v(vdd) - v(vfrs))*1000
  set llv = $&ll
  set lfv = $&lf
  set lwv = $&lw
  setplot const
  if $llv < rail_plr
    let rail_plr = $llv
  end
  if $lfv < rail_pfr
    let rail_pfr = $lfv
  end
  if $lwv < rail_vfr
    let rail_vfr = $lwv
  end
  foreach li 1 2 3
    if $li = 1
      set lp = l
      set na = plrs
      set nb = plr
    end
    if $li = 2
      set lp = f
      set na = pfrs
      set nb = pfr
    end
    if $li = 3
      set lp = v
      set na = vfrs
      set nb = vfr
    end
    alter vp{$lp} acmag = 1
    alter ip{$lp} acmag = 0
    ac dec 40 0.01 10g
    set pa = $curplot
    alter vp{$lp} acmag = 0
    alter ip{$lp} acmag = 1
    ac dec 40 0.01 10g
    set pb = $curplot
    let ip = -i(vp{$lp})
    let tv = -{$pa}.v($na)/{$pa}.v($nb)
    let t = (tv*(1 - ip) - ip)/(tv*ip + 1 + ip)
    let tmag = mag(t)
    let tph = cph(t)*180/pi
    let g0 = tmag[0]
    let t0re = real(t[0])
    if t0re <= 0
      echo "loop: loop $lp, mode $mode: loop gain not positive at 0.01 Hz (positive feedback)"
      quit 1
    end
    let ugf1 = -1
    let ugf2 = -1
    let tmax = vecmax(tmag)
    if tmax >= 1
      meas ac ugf1 when tmag=1 cross=1
      meas ac ugf2 when tmag=1 cross=last
    end
    if (ugf1 <= 0) | (ugf2 <= 0)
      if tmax >= 1
        echo "loop: no unity-gain crossing in loop $lp, mode $mode"
        quit 1
      end
      let pm = 0
      let fu = 0
      set g0v = $&g0
      echo "loop_{$lp}_mode{$mode}: loop gain below 1 at every frequency (dc gain $g0v): no crossover, the loop does not regulate; margin printed as 0 deg (unmet)"
    else
      let ph1 = 1000
      let ph2 = 1000
      meas ac ph1 find tph at=ugf1
      meas ac ph2 find tph at=ugf2
      if (ph1 > 999) | (ph2 > 999)
        echo "loop: phase not found in loop $lp, mode $mode"
        quit 1
      end
      let pm = 180 + min(ph1, ph2)
      let fu = ugf2
    end
    set pmv = $&pm
    set g0v = $&g0
    set fuv = $&fu
    setplot const
    destroy $pa $pb
    alter ip{$lp} acmag = 0
    echo "loop_{$lp}_mode{$mode}: pm $pmv deg, crossing $fuv Hz, dc gain $g0v"
    if $li = 1
      if $pmv < pl_least
        let pl_least = $pmv
      end
      if $g0v < gain_pl
        let gain_pl = $g0v
      end
    end
    if $li = 2
      if $pmv < pf_least
        let pf_least = $pmv
      end
      if $g0v < gain_pf
        let gain_pf = $g0v
      end
    end
    if $li = 3
      if $pmv < vf_least
        let vf_least = $pmv
      end
      if $g0v < gain_vf
        let gain_vf = $g0v
      end
    end
  end
end
alter vrstb dc = $vddv
if (pl_least > 999) | (pf_least > 999) | (vf_least > 999)
  echo "loop: a reference loop was not measured"
  quit 1
end

if (pm_10n < 0) | (pm_10u < 0) | (gain_10n < 0) | (gain_10u < 0) | (servo_least > 999) | (pm_least > 999)
  echo "loop: a loop was not measured"
  quit 1
end
if (rail_fe > 1e8) | (rail_rep > 1e8) | (rail_gr > 1e8) | (rail_vdgs > 1e8) | (rail_plr > 1e8) | (rail_pfr > 1e8) | (rail_vfr > 1e8) | (gain_rail > 1e8) | (gain_vdg > 1e8)
  echo "loop: a loop's level or dc gain was not measured"
  quit 1
end
let rail_servo = min(min(rail_gr, rail_vdgs), min(rail_plr, min(rail_pfr, rail_vfr)))
let rail_min = min(rail_servo, min(rail_fe, rail_rep))
let gain_servo = min(min(gain_rail, gain_vdg), min(gain_pl, min(gain_pf, gain_vf)))
let pm_min = min(min(min(pm_least, pm_replica), servo_least), min(rail_least, vdg_least))
let pm_min = min(pm_min, min(pl_least, min(pf_least, vf_least)))
echo "pm_10n_deg = $&pm_10n"
echo "pm_10u_deg = $&pm_10u"
echo "pm_replica_deg = $&pm_replica"
echo "servo_pm_deg = $&servo_least"
echo "pm_rail_deg = $&rail_least"
echo "pm_vdg_deg = $&vdg_least"
echo "pm_pl_deg = $&pl_least"
echo "pm_pf_deg = $&pf_least"
echo "pm_vf_deg = $&vf_least"
echo "pm_min_deg = $&pm_min"
echo "gain_10n = $&gain_10n"
echo "gain_10u = $&gain_10u"
echo "gain_replica = $&gain_replica"
echo "gain_pl = $&gain_pl"
echo "gain_pf = $&gain_pf"
echo "gain_vf = $&gain_vf"
echo "gain_rail = $&gain_rail"
echo "gain_vdg = $&gain_vdg"
echo "gain_servo_min = $&gain_servo"
echo "rail_fe_mv = $&rail_fe"
echo "rail_replica_mv = $&rail_rep"
echo "rail_vc_servo_mv = $&rail_gr"
echo "rail_vdg_servo_mv = $&rail_vdgs"
echo "rail_pl_servo_mv = $&rail_plr"
echo "rail_pf_servo_mv = $&rail_pfr"
echo "rail_vf_servo_mv = $&rail_vfr"
echo "rail_min_mv = $&rail_min"
.endc
.end
