Slavant adaptive stage: R_out, Gm, tau_OUT, device margins and supply ripple
* ============================================================================
* adaptive_stage.sp  Adaptive stage figures at four photocurrents
* ============================================================================
* R_out from a test current into OUT, Gm as the stage gain over R_out, tau_OUT
* from the corner of OUT's impedance with the 2 pF load, the load's saturation
* margin (V_SD - V_dsat, budget 50 mV), the VR-gated device's V_DS/V_dsat
* (budget 0.5), the series device's V_DS/V_dsat, and a 1 kHz ripple on VDD
* against OUT (budget -30 dB). The load's r_ds and the input's, XM1 under its
* cascode XMC (r_ds1 + r_dsC + gm_C r_dsC r_ds1), each over R_out (budget 10),
* and XM1's and XMC's V_DS less their V_dsat.
* V_SD and V_DS are the core's node voltages; V_dsat, the currents and gm/ID
* come from sense fingers (below), since the extracted core's devices are
* renumbered fingers with no schematic name.
.include analog/bias.spice
.include analog/ptat.spice
.include analog/reference.spice
.include analog/adaptive_core.spice

* ----------------------------------------------------------------------------
* Chain around the core, the photocurrent with a small AC part, and a test
* current into OUT for its impedance
* ----------------------------------------------------------------------------
.include benches/chain_fixture.inc
Iph    in    0 dc 1u ac 1n
Itest  0     out   dc 0 ac 0

* ----------------------------------------------------------------------------
* Sense fingers: one drawn finger each of the load XMP (28 of W=8 L=8), the
* VR-gated XMR (50 of W=0.9 L=8, D to VSS), the fixed-gate XMF (6 of W=0.9
* L=10, D to VSS), the series XMS (8 of W=4 L=2 lvt, S to D), the input XM1
* (20 of W=1.5 L=2, S to DI) and its cascode XMC (40 of W=1.5 L=0.5 lvt, DI
* to OUT, body on DI), as in analog/adaptive_gain.spice, on sources of
* their own that the control section sets to the core's terminal voltages
* after each operating point: they see the core's bias and load no node of
* the chain
* ----------------------------------------------------------------------------
Vsdd   sdd   0 {vdd}
Vsout  sout  0 0
Vspl   spl   0 0
Vsvr   svr   0 0
Vsvf   svf   0 0
Vsco   sco   0 0
Vsvs   svs   0 0
Vsvd   svd   0 0
Vsdi   sdi   0 0
Xsp    sout spl sdd sdd sky130_fd_pr__pfet_01v8_lvt W=8 L=8 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
Xsr    svd  svr 0   0   sky130_fd_pr__nfet_01v8 W=0.9 L=8 nf=1
+ ad=0.261 as=0.261 pd=2.38 ps=2.38
Xsf    svd  svf 0   0   sky130_fd_pr__nfet_01v8 W=0.9 L=10 nf=1
+ ad=0.261 as=0.261 pd=2.38 ps=2.38
Xss    svs  svf svd 0   sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
Xs1    sdi  sco svs 0   sky130_fd_pr__nfet_01v8 W=1.5 L=2 nf=1
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
Xsc    sout sco sdi sdi sky130_fd_pr__nfet_01v8_lvt W=1.5 L=0.5 nf=1
+ ad=0.435 as=0.435 pd=3.58 ps=3.58

.control
set num_threads=1
* least r_ds over R_out over the four currents, the load's and the input's
set lmin = 1e9
set imin = 1e9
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
  let vs = v(xcore.xgain.s)
  let vd = v(xcore.xgain.d)
  let vo = v(out)
  let vl = v(pl)
  let vg = v(vr)
  let vfg = v(vf)
  let vc = v(co)
  let vdi = v(xcore.xgain.di)
  alter vsout dc = $&vo
  alter vspl dc = $&vl
  alter vsvr dc = $&vg
  alter vsvf dc = $&vfg
  alter vsco dc = $&vc
  alter vsvs dc = $&vs
  alter vsvd dc = $&vd
  alter vsdi dc = $&vdi
  op
  let vs = v(xcore.xgain.s)
  let vd = v(xcore.xgain.d)
  let sd = v(vdd) - v(out)
  let sdsat = abs(@m.xsp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let margin = (sd - sdsat)*1000
  let ds = vd
  let dsat = @m.xsr.msky130_fd_pr__nfet_01v8[vdsat]
  let ratio = ds/dsat
  let sratio = (vs - vd)/@m.xss.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let idl = 28*abs(@m.xsp.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
  let id1 = 20*abs(@m.xs1.msky130_fd_pr__nfet_01v8[id])*1e6
  let gmid1 = @m.xs1.msky130_fd_pr__nfet_01v8[gm]/@m.xs1.msky130_fd_pr__nfet_01v8[id]
  let idr = 50*@m.xsr.msky130_fd_pr__nfet_01v8[id]*1e6
  let idf = 6*@m.xsf.msky130_fd_pr__nfet_01v8[id]*1e6
  let rdsl = 1/(28*@m.xsp.msky130_fd_pr__pfet_01v8_lvt[gds])
  let rdsi = 1/(20*@m.xs1.msky130_fd_pr__nfet_01v8[gds])
  let rdsc = 1/(40*@m.xsc.msky130_fd_pr__nfet_01v8_lvt[gds])
  let gmc = 40*@m.xsc.msky130_fd_pr__nfet_01v8_lvt[gm]
  let rds1 = rdsi + rdsc + gmc*rdsc*rdsi
  let vdi = v(xcore.xgain.di)
  let imargin = (vdi - vs - @m.xs1.msky130_fd_pr__nfet_01v8[vdsat])*1000
  let cmargin = (v(out) - vdi - @m.xsc.msky130_fd_pr__nfet_01v8_lvt[vdsat])*1000
  echo "input_margin_{$tag}_mv = $&imargin"
  echo "cascode_margin_{$tag}_mv = $&cmargin"
  set rdsl_s = "$&rdsl"
  set rds1_s = "$&rds1"
  echo "out_{$tag}_v = $&v(out)"
  echo "load_margin_{$tag}_mv = $&margin"
  echo "triode_ratio_{$tag} = $&ratio"
  echo "series_triode_ratio_{$tag} = $&sratio"
  echo "load_ua_{$tag} = $&idl"
  echo "input_ua_{$tag} = $&id1"
  echo "input_gmid_{$tag} = $&gmid1"
  echo "vs_{$tag}_v = $&vs"
  echo "vd_{$tag}_v = $&vd"
  echo "xmr_ua_{$tag} = $&idr"
  echo "xmf_ua_{$tag} = $&idf"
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
  let lratio = $rdsl_s/r0
  let iratio = $rds1_s/r0
  echo "rds_load_ratio_{$tag} = $&lratio"
  echo "rds_input_ratio_{$tag} = $&iratio"
  if lratio < $lmin
    set lmin = "$&lratio"
  end
  if iratio < $imin
    set imin = "$&iratio"
  end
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
echo "rds_load_ratio_min = $lmin"
echo "rds_input_ratio_min = $imin"
.endc
.end
