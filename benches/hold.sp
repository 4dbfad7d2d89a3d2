Slavant held nodes: leakage, drift over 1 s and OUT's drift
* ============================================================================
* hold.sp  The nodes held on a capacitor behind a pseudo-resistor
* ============================================================================
* Each held node (PL, PF, VF, VDG, the main rail follower's gate GM and the
* rail source's filtered gate PBF) follows its driven node (PLR, PFR, VFR,
* VDGR, GR, PBW) through a pseudo-resistor of about a TOhm, so over seconds
* it is a capacitor, and whatever leaks from it moves it at I/C. A transient
* of seconds at 70 C is too long for CI and would resolve no fA, so the bench
* takes the leakage from operating points, with the kit's junction and
* channel leakage in every device on the node:
*  1. op, reset released: the held nodes where the leakage and the
*     pseudo-resistors balance; held less driven is the drift in the end;
*  2. op with each held node tied to its driven node through 1 Ohm (the
*     state at the reset's release): the current in each tie is the node's
*     leakage I at no offset, and OUT against step 1 is OUT's final drift;
*  3. ac at 10 Hz, ties open, 1 A into each held node in turn: the node's
*     capacitance C = Im(1/v)/(2 pi f), gate and Miller loads included;
*  4. ac at 1 mHz, ties closed, 1 V in each tie in turn: OUT's DC
*     sensitivity S to the held node.
* A node's drift over 1 s is then -I x 1 s / C (I out of the node), OUT's
* drift over 1 s the sum of S x that drift, and i_1mv the leakage on each node
* that alone would move OUT by 1 mV in 1 s (C x 1 mV/s / |S|). The V_R
* low-pass's capacitor is not among them: its pseudo-resistor is biased to
* the 1 to 5 Hz pole (GOhm), so it does not hold for seconds.
* Photocurrent 10 nA, where the levels are furthest from 0.9 V.
.include analog/bias.spice
.include analog/ptat.spice
.include analog/reference.spice
.include analog/adaptive_core.spice
.include benches/chain_fixture.inc
Iph    in    0 10n

* fA are below ngspice's default current tolerance (1 pA); tighter than
* this, the operating point falls back to a transient one
.option abstol=1e-16 vntol=1e-10

* ties, one for each held node: a resistor of 1e20 Ohm (open) or 1 Ohm
* (closed) from the held node to a 0 V source on the driven node (internal
* nodes by their flattened names), and a current source for step 3
Vh1 h1 xref.plr dc 0 ac 0
Rt1 pl h1 1e20
Ih1 0 pl dc 0 ac 0
Vh2 h2 xref.pfr dc 0 ac 0
Rt2 pf h2 1e20
Ih2 0 pf dc 0 ac 0
Vh3 h3 xref.vfr dc 0 ac 0
Rt3 vf h3 1e20
Ih3 0 vf dc 0 ac 0
Vh4 h4 xref.vdgr dc 0 ac 0
Rt4 vdg h4 1e20
Ih4 0 vdg dc 0 ac 0
Vh5 h5 xref.xrail.gr dc 0 ac 0
Rt5 xref.xrail.gm h5 1e20
Ih5 0 xref.xrail.gm dc 0 ac 0
Vh6 h6 xref.xrail.pbw dc 0 ac 0
Rt6 xref.xrail.pbf h6 1e20
Ih6 0 xref.xrail.pbf dc 0 ac 0

.control
set num_threads=1
save v(out) v(pl) v(xref.plr) v(pf) v(xref.pfr) v(vf) v(xref.vfr) v(vdg)
+ v(xref.vdgr) v(xref.xrail.gm) v(xref.xrail.gr) v(xref.xrail.pbf) v(xref.xrail.pbw)
+ i(vh1) i(vh2) i(vh3) i(vh4) i(vh5) i(vh6)
set names = ( pl pf vf vdg gm pbf )
set held = ( pl pf vf vdg xref.xrail.gm xref.xrail.pbf )
set driven = ( xref.plr xref.pfr xref.vfr xref.vdgr xref.xrail.gr xref.xrail.pbw )

* ---- 1. ties open: the balance of leakage and pseudo-resistors ----
op
if ( v(out) = 0 )
  echo "hold: operating point failed"
  quit 1
end
let x = v(out)
set out_open = $&x
set opplot = $curplot
foreach k 1 2 3 4 5 6
  set hn = $held[$k]
  set dn = $driven[$k]
  let x = v($hn) - v($dn)
  set xs = $&x
  setplot const
  let off_{$k} = $xs
  setplot $opplot
end

* ---- 2. ties closed: leakage at no offset ----
foreach k 1 2 3 4 5 6
  alter rt{$k} = 1
end
op
if ( v(out) = 0 )
  echo "hold: operating point failed with the ties closed"
  quit 1
end
let x = v(out)
set out_tied = $&x
* tied to their own drivers the held nodes move by microvolts and OUT by
* microvolts; a tie that moves OUT by more than 10 mV is to the wrong node
let x = abs($out_tied - $out_open)
if x > 10m
  echo "hold: closing the ties moved OUT by $&x V"
  quit 1
end
set opplot = $curplot
foreach k 1 2 3 4 5 6
  set hn = $held[$k]
  set dn = $driven[$k]
  let gap = abs(v($hn) - v($dn))
  if gap > 1e-6
    echo "hold: tie $k left a gap"
    quit 1
  end
  * current out of the held node, supplied through the tie
  let x = -i(vh{$k})
  set xs = $&x
  setplot const
  let il_{$k} = $xs
  setplot $opplot
end

* ---- 4. ties closed: OUT's sensitivity to each held node ----
foreach k 1 2 3 4 5 6
  alter vh{$k} acmag = 1
  ac lin 1 1m 1m
  let x = real(v(out))
  set xs = $&x
  setplot const
  let s_{$k} = $xs
  alter vh{$k} acmag = 0
end

* ---- 3. ties open: each held node's capacitance ----
foreach k 1 2 3 4 5 6
  alter rt{$k} = 1e20
end
foreach k 1 2 3 4 5 6
  set hn = $held[$k]
  alter ih{$k} acmag = 1
  ac lin 1 10 10
  let x = imag(1/v($hn))/(2*pi*10)
  set xs = $&x
  setplot const
  let c_{$k} = $xs
  alter ih{$k} acmag = 0
end

* ---- figures ----
setplot const
let out_drift = 0
let out_worst = 0
foreach k 1 2 3 4 5 6
  set nm = $names[$k]
  let c = c_{$k}
  let il = il_{$k}
  let s = s_{$k}
  let off = off_{$k}
  if c <= 0
    echo "hold: no capacitance found on $nm"
    quit 1
  end
  let drift = -il/c
  let out_drift = out_drift + s*drift
  let out_worst = out_worst + abs(s*drift)
  let i1mv = c*1e-3/abs(s)
  echo "hold_{$nm}: leakage $&il A out of the node, C $&c F, drift $&drift V in 1 s, final offset $&off V, OUT per V $&s"
  let il_fa = il*1e15
  let c_pf = c*1e12
  let drift_uv = drift*1e6
  let off_uv = off*1e6
  let i1mv_fa = i1mv*1e15
  echo "leak_{$nm}_fa = $&il_fa"
  echo "c_{$nm}_pf = $&c_pf"
  echo "drift_{$nm}_uv = $&drift_uv"
  echo "offset_{$nm}_uv = $&off_uv"
  echo "sens_{$nm} = $&s"
  echo "i_1mv_{$nm}_fa = $&i1mv_fa"
end
let out_drift_mv = out_drift*1e3
let out_worst_mv = out_worst*1e3
let out_final_mv = ($out_open - $out_tied)*1e3
echo "out_drift_1s_mv = $&out_drift_mv"
echo "out_drift_worst_1s_mv = $&out_worst_mv"
echo "out_final_drift_mv = $&out_final_mv"
echo "out_v = $out_tied"
.endc
.end
