Slavant contrast: 5 % contrast at four currents with the code trimmed at 1 uA
* ============================================================================
* contrast.sp  Amplitude, distortion and swing from transients
* ============================================================================
.include analog/slavant.spice
.include analog/adaptive_core.spice
.include analog/reference.spice
.include analog/trim_dac.spice

* ----------------------------------------------------------------------------
* Supplies, references and photodiode
* ----------------------------------------------------------------------------
Vsupply vdd 0 {vdd}
Vground vss 0 0
Ibias   vdd ibias 1u
Rbias   vdd ibias 100meg
Vref    ref_src 0 0.9
Rref    ref_src ref 10k
Iph     in 0 DC 1u SIN(1u 50n 1k)
Cpd     in 0 1p
Rpd     in 0 1g

* ----------------------------------------------------------------------------
* Trim code from the bench, comparator idle, reset released
* ----------------------------------------------------------------------------
Vd0   d0_src 0 0
Vd1   d1_src 0 0
Vd2   d2_src 0 0
Vd3   d3_src 0 0
Vd4   d4_src 0 0
Rd0   d0_src d0 1k
Rd1   d1_src d1 1k
Rd2   d2_src d2 1k
Rd3   d3_src d3 1k
Rd4   d4_src d4 1k
Vclkc clkc 0 0
Vrstb rstb_src 0 {vdd}
Rrstb rstb_src rstb 1k
Ccmp  cmp 0 5f

Xdut vdd vss in out ref ibias clkc rstb cmp d0 d1 d2 d3 d4 slavant_analog
Cout out 0 2p

.control
set num_threads=1
op
let supply = v(vdd)
set vsup = "$&supply"

* SAR search on DC operating points, MSB first; state is kept in
* variables because each op opens a new plot and loses the vectors
set code = 0
set bit = 16
while $bit > 0.5
  let trial = $code + $bit
  set trial = "$&trial"
  let rest = $trial
  let b4 = floor(rest/16)
  let rest = rest - 16*b4
  let b3 = floor(rest/8)
  let rest = rest - 8*b3
  let b2 = floor(rest/4)
  let rest = rest - 4*b2
  let b1 = floor(rest/2)
  let b0 = rest - 2*b1
  let x4 = b4*$vsup
  let x3 = b3*$vsup
  let x2 = b2*$vsup
  let x1 = b1*$vsup
  let x0 = b0*$vsup
  alter vd4 dc = $&x4
  alter vd3 dc = $&x3
  alter vd2 dc = $&x2
  alter vd1 dc = $&x1
  alter vd0 dc = $&x0
  op
  if v(out) < 0.9
    set code = $trial
  end
  let half = $bit/2
  set bit = "$&half"
end

* apply the code found
let rest = $code
let b4 = floor(rest/16)
let rest = rest - 16*b4
let b3 = floor(rest/8)
let rest = rest - 8*b3
let b2 = floor(rest/4)
let rest = rest - 4*b2
let b1 = floor(rest/2)
let b0 = rest - 2*b1
let x4 = b4*$vsup
let x3 = b3*$vsup
let x2 = b2*$vsup
let x1 = b1*$vsup
let x0 = b0*$vsup
alter vd4 dc = $&x4
alter vd3 dc = $&x3
alter vd2 dc = $&x2
alter vd1 dc = $&x1
alter vd0 dc = $&x0
op
let trimmed = v(out)
echo "code = $code"

* transients from the operating point, five periods each
save v(out)
alter @iph[sin] = [ 10n 0.5n 1k ]
alter iph dc = 10n
tran 1u 5m 0 2u
wrdata contrast_10n.txt v(out)
alter @iph[sin] = [ 100n 5n 1k ]
alter iph dc = 100n
tran 1u 5m 0 2u
wrdata contrast_100n.txt v(out)
alter @iph[sin] = [ 1u 50n 1k ]
alter iph dc = 1u
tran 1u 5m 0 2u
wrdata contrast_1u.txt v(out)
alter @iph[sin] = [ 10u 500n 1k ]
alter iph dc = 10u
tran 1u 5m 0 2u
wrdata contrast_10u.txt v(out)
.endc
.end
