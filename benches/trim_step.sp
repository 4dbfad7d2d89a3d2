* trim_step  Trim DAC code steps on the whole chip with the trim loop open
* ============================================================================
* The chip's blocks as in slavant_analog at 1 uA with reset released, the
* comparator's clock held low and the code driven from ideal sources:
*   0 us    operating point at code 16
*   5 us    code 24 (eight units on)
*   45 us   code 16 (eight units off)
*   85 us   code 15 (sixteen units off, fifteen on)
* Each step's error is OUT's distance 2.5 us after it, the comparator's
* decision time, from its level 35 us after it; PB's largest move is printed too.
* pbideal=1 feeds the DAC's PB from a copy of the chip's PB held at its operating
* point, so that the DAC alone cannot move PB.
.include analog/adaptive_core.spice
.include analog/ptat.spice
.include analog/reference.spice
.include analog/trim_dac.spice

.param pbideal=0

* supplies, bias and REF as in the trim bench
Vdd    vdd   0 {vdd}
Ibias  vdd   ibias 1u
Rbias  vdd   ibias 100meg
Vref   refs  0 0.9
Rref   refs  ref 10k
Cref   ref   0 1p
Vrstb  rstb  0 {vdd}

* photodiode at 1 uA
Iph    in    0 1u
Cpd    in    0 1p
Rpd    in    0 1g

* slavant_analog, with the DAC's PB on a node of its own
Xbias  ibias pb nb iref vdd 0 bias
Xfe    in fe fe pb vdd 0 front_end
Xcond  fe co vc vdg pf vdd 0 conditioning
Xcore  co fe out vr pl vf rstb pb nb vdd 0 adaptive_core
Xref   iref ref vc vdg pl vf pf pb nb rstb vdd 0 reference
Xdac   d0 d1 d2 d3 d4 out pbd vdd 0 trim_dac
Vclkc  clkc 0 0
Xcmp   clkc out ref cmp vdd 0 comparator
Cw_fe  fe 0 10f
Cw_co  co 0 5f
Cw_out out 0 15f
Cw_vc  vc 0 10f
Cw_vdg vdg 0 10f
Cw_vf  vf 0 5f
Cw_pl  pl 0 10f
Cw_pb  pb 0 20f
Cw_nb  nb 0 20f
Cw_iref iref 0 5f
Cw_cmp cmp 0 3f
Cout   out   0 2p

* DAC gate: the chip's PB, or PB held at the operating point by a 1 s low-pass
Epbc   pbc 0 pb 0 1
Rpbl   pbc pbl 1meg
Cpbl   pbl 0 1
Epbh   pbh 0 pbl 0 1
Rpbd   pb  pbd {pbideal > 0.5 ? 1e15 : 1e-3}
Rpbi   pbh pbd {pbideal > 0.5 ? 1e-3 : 1e15}

* code: 16, 24 at 5 us, 16 at 45 us, 15 at 85 us; 5 ns edges
Vd0 d0 0 PWL(0 0 85u 0 85.005u {vdd})
Vd1 d1 0 PWL(0 0 85u 0 85.005u {vdd})
Vd2 d2 0 PWL(0 0 85u 0 85.005u {vdd})
Vd3 d3 0 PWL(0 0 5u 0 5.005u {vdd} 45u {vdd} 45.005u 0 85u 0 85.005u {vdd})
Vd4 d4 0 PWL(0 {vdd} 85u {vdd} 85.005u 0)

.control
set num_threads=1
save v(out) v(pb) v(xdac.xu3_0.s1) v(xdac.xu3_0.s4) v(xdac.xu3_0.s7) v(xdac.xu3_0.x)
tran 10n 125u 0 20n
* the 8-unit step sets the LSB; each step's error is OUT's distance 2.5 us
* after the step from its level 35 us after it
meas tran o0 find v(out) at=4.95u
meas tran o2 find v(out) at=40u
if o2 - o0 < 0.05
  echo "OUT did not step up"
  quit 1
end
let lsb_mv = 1000 * (o2 - o0) / 8
echo "lsb_mv = $&lsb_mv"
let worst = 0
let worst_pb = 0
foreach step 5u 45u 85u
  let t0 = $step - 0.05u
  let t1 = $step + 2.5u
  let t2 = $step + 35u
  * a failed meas keeps its old value: start each from -1 and check
  let o0 = -1
  let o1 = -1
  let o2 = -1
  let p0 = -1
  let pmax = -1
  let pmin = -1
  meas tran o0 find v(out) at=$&t0
  meas tran o1 find v(out) at=$&t1
  meas tran o2 find v(out) at=$&t2
  meas tran p0 find v(pb) at=$&t0
  meas tran pmax max v(pb) from=$&t0 to=$&t2
  meas tran pmin min v(pb) from=$&t0 to=$&t2
  if (o0 < 0) + (o1 < 0) + (o2 < 0) + (p0 < 0) + (pmax < 0) + (pmin < 0) > 0
    echo "a measurement failed at $step"
    quit 1
  end
  let us = floor($step * 1e6 + 0.5)
  let error_mv = 1000 * (o1 - o2)
  let up = pmax - p0
  let down = p0 - pmin
  let pb_mv = 500 * (up + down + abs(up - down))
  echo "out_error_mv_$&us = $&error_mv"
  echo "pb_move_mv_$&us = $&pb_mv"
  if abs(error_mv) > worst
    let worst = abs(error_mv)
  end
  if pb_mv > worst_pb
    let worst_pb = pb_mv
  end
end
let settle_lsb = worst / lsb_mv
echo "settle_error_lsb = $&settle_lsb"
echo "pb_move_mv = $&worst_pb"
wrdata trim_step.txt v(out) v(pb) v(xdac.xu3_0.s1) v(xdac.xu3_0.s4) v(xdac.xu3_0.s7) v(xdac.xu3_0.x)
quit 0
.endc
.end
