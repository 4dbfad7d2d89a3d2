Slavant front-end headroom at 10 nA, 1 uA and 10 uA
* ============================================================================
* headroom.sp  Front-end operating points and saturation margins
* ============================================================================
.include analog/bias.spice
.include analog/front_end.spice
.include analog/conditioning.spice

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
Vdd    vdd   0 {vdd}
Ibias  vdd   ibias 1u
Xbias  ibias pb nb iref vdd 0 bias

* ----------------------------------------------------------------------------
* Main front end: photodiode (DC current, 1 pF, 1 GOhm), conditioning load
* ----------------------------------------------------------------------------
Iph    in    0 10n
Cpd    in    0 1p
Rpd    in    0 1G
Xdut   in fe fe pb vdd 0 front_end
Xcond  fe co vdd vdg pb nb vdd 0 conditioning
Cco    co    0 20f

* ----------------------------------------------------------------------------
* Replica front end and conditioning at quarter scale, photocurrent from IREF
* ----------------------------------------------------------------------------
Xrep   iref fer fer pb vdd 0 front_end scale=0.25
Xcrep  fer cor vdd vdg pb nb vdd 0 conditioning scale=0.25
Ccor   cor   0 5f

* VDG stands in for the replica servo: a DC search in .control sets it so
* that the replica conditioning node X sits at its 69 mV target (3 uA in the
* 23.12 kOhm load), within the
* servo's output range (0.1 V to VDD - 0.3 V); where X can't reach it, VDG
* stays at the end of that range, as the servo's output would.
Vvdg   vdgs  0 0.9
Rvdg   vdgs  vdg 10k

.control
set num_threads=1
save all @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xmp1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xcond.xmi.msky130_fd_pr__pfet_01v8_lvt[vth]

* replica servo stand-in: bisection on VDG, X rises as VDG falls
op
let top = v(vdd) - 0.3
set top = $&top
setplot const
destroy all
let lo = 0.1
let hi = $top
let step = 0
while step < 24
  let mid = (lo + hi)/2
  alter vvdg dc = $&mid
  op
  let xr = v(xcrep.x)
  set xs = $&xr
  set pv = $curplot
  setplot const
  if $xs > 0.069
    let lo = mid
  else
    let hi = mid
  end
  destroy $pv
  let step = step + 1
end
alter vvdg dc = $&mid
op
let vdg_v = v(vdg)
let x_rep = 1000*v(xcrep.x)
let fe_rep = v(fer)
echo "vdg_v = $&vdg_v"
echo "x_rep_mv = $&x_rep"
echo "fe_rep_v = $&fe_rep"

* 10 uA: load and conditioning input margins
alter iph dc = 10u
op
let vsd_load = v(vdd) - v(fe)
let load_margin = 1000*(vsd_load - abs(@m.xdut.xmp1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let cond_margin = 1000*(v(xcond.s) - v(fe) - abs(@m.xcond.xmi.msky130_fd_pr__pfet_01v8_lvt[vth]))
let fe_10u = v(fe)
let in_10u = v(in)
echo "load_margin_mv = $&load_margin"
echo "cond_margin_mv = $&cond_margin"
echo "fe_10u_v = $&fe_10u"
echo "in_10u_v = $&in_10u"

* 1 uA
alter iph dc = 1u
op
let fe_1u = v(fe)
echo "fe_1u_v = $&fe_1u"

* 10 nA: M1 margin
alter iph dc = 10n
op
let m1_margin = 1000*(v(fe) - @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let fe_10n = v(fe)
let in_10n = v(in)
echo "m1_margin_mv = $&m1_margin"
echo "fe_10n_v = $&fe_10n"
echo "in_10n_v = $&in_10n"
.endc
.end
