* trim_comparator  Comparator kickback, decision time and idle current
.include analog/comparator.spice

.param vdd=1.8
.param vref=0.9
.param vover=2m

Vdd VDD 0 {vdd}
* comparator supply alone, for its idle current
Vddc VDDC 0 {vdd}

* REF from the chip, through its source resistance
Vref SR 0 {vref}
Rref SR REF 10k
Cref REF 0 1p

* stand-in for the adaptive stage output: 150 kOhm of kit poly and 2 pF
Vout SO 0 {vref+vover}
XRout SO OUT 0 sky130_fd_pr__res_high_po_0p35 L=150
Cout OUT 0 2p

* Kickback is the step on OUT that outlasts each clock edge by 20 ns; the
* spike within those 20 ns is printed as kick_peak_mv.

* 1 MHz clock, 5 ns edges, stopped at 6.2 us by a kit gate
Vclk CK 0 PULSE(0 {vdd} 0.5u 5n 5n 495n 1u)
Ven EN 0 PWL(0 {vdd} 6.2u {vdd} 6.205u 0)
Rclk CK CKR 1k
Xgate CKR EN 0 0 VDD VDD CLKC sky130_fd_sc_hd__and2_1

Xdut CLKC OUT REF Q VDDC 0 comparator
Xload Q 0 0 VDD VDD QL sky130_fd_sc_hd__buf_1
Cql QL 0 2f

.control
set num_threads=1
save v(out) v(q) v(clkc) i(vddc) v(xdut.xp) v(xdut.xn)
let worst = 0
let slowest = 0
let peakworst = 0
foreach over 2m -2m
  alterparam vover = $over
  reset
  tran 1n 10u
  meas tran before find v(out) at=4.45u
  meas tran top max v(out) from=4.45u to=5.45u
  meas tran bottom min v(out) from=4.45u to=5.45u
  meas tran evaltop max v(out) from=4.52u to=4.99u
  meas tran evalbottom min v(out) from=4.52u to=4.99u
  meas tran resettop max v(out) from=5.02u to=5.45u
  meas tran resetbottom min v(out) from=5.02u to=5.45u
  let xlow = (v(xdut.xp) + v(xdut.xn) - abs(v(xdut.xp) - v(xdut.xn))) / 2
  meas tran delay trig v(clkc) val=0.9 rise=5 targ xlow val=0.9 fall=5
  meas tran idle avg i(vddc) from=8u to=10u
  let peak = 1000 * max(top - before, before - bottom)
  let kick = 1000 * max(max(evaltop, resettop) - before, before - min(evalbottom, resetbottom))
  let dl = 1e9 * delay
  let leak = -1e9 * idle
  echo "over $over: kick $&kick mV, peak $&peak mV, delay $&dl ns, idle $&leak nA"
  set kick_s = "$&kick"
  set peak_s = "$&peak"
  set delay_s = "$&dl"
  set idle_s = "$&leak"
  setplot const
  if $kick_s > worst
    let worst = $kick_s
  end
  if $peak_s > peakworst
    let peakworst = $peak_s
  end
  if $delay_s > slowest
    let slowest = $delay_s
  end
end
echo "kickback_mv = $&worst"
echo "kick_peak_mv = $&peakworst"
echo "delay_ns = $&slowest"
echo "idle_na = $idle_s"
quit 0
.endc
.end
