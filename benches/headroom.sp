Slavant front-end headroom at 10 nA, 1 uA and 10 uA
* ============================================================================
* headroom.sp  Front-end operating points and saturation margins
* ============================================================================
.include analog/bias.spice
.include analog/front_end.spice
.include analog/conditioning.spice
.include analog/servo.spice
.include analog/ptat.spice
.include analog/reference.spice
.include analog/vr_generator.spice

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
Xcond  fe co vc vdg pf vdd 0 conditioning
Cco    co    0 20f

* ----------------------------------------------------------------------------
* Reference block itself: replica chain and the loops that set VC and VDG
* ----------------------------------------------------------------------------
Vref   refs  0 0.9
Rref   refs  ref 10k
Vrstb  rstbs 0 {vdd}
Rrstb  rstbs rstb 1k
Xref   iref ref vc vdg pl vf pf pb nb rstb vdd 0 reference

.control
set num_threads=1
save all @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xmp1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xcond.xmi.msky130_fd_pr__pfet_01v8_lvt[vth]

op
let vdg_v = v(vdg)
let fe_rep = v(xref.fe)
let vc_v = v(vc)
echo "vdg_v = $&vdg_v"
echo "vc_v = $&vc_v"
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
let vdd_vc = 1000*(v(vdd) - v(vc))
echo "vdd_vc_10u_mv = $&vdd_vc"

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
