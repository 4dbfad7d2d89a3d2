* offset  StrongARM comparator input offset by bisection
.include analog/comparator.spice

.param vdd=1.8
.param vcm=0.9
.param vdiff=0

Vdd VDD 0 {vdd}

* INP as OUT: 150 kOhm of kit poly and 2 pF; INN as REF from the chip, 10k and 1 pF
Vinp SP 0 {vcm+vdiff/2}
Vinn SN 0 {vcm-vdiff/2}
XRinp SP INP 0 sky130_fd_pr__res_high_po_0p35 L=150
Cinp INP 0 2p
Rinn SN INN 10k
Cinn INN 0 1p

* 1 MHz clock, 5 ns edges, through a kit clock buffer as in the trim logic
Vclk CK 0 PULSE(0 {vdd} 0.5u 5n 5n 495n 1u)
Rclk CK CKR 1k
Xclkbuf CKR 0 0 VDD VDD CLKC sky130_fd_sc_hd__clkbuf_1

Xdut CLKC INP INN Q VDD 0 comparator
* next stage: the trim logic's input bridge and a gate
Xload Q 0 0 VDD VDD QL sky130_fd_sc_hd__buf_1
Cql QL 0 2f

.control
set num_threads=1
save v(q) v(vdd)
setplot const
let lo = -0.06
let hi = 0.06
let bad = 0
let steps = 0

* the ends must decide each way
alterparam vdiff = -0.06
reset
tran 2n 3.2u
let qend = v(q)[length(v(q))-1] / v(vdd)[length(v(vdd))-1]
set qlo = "$&qend"
alterparam vdiff = 0.06
reset
tran 2n 3.2u
let qend = v(q)[length(v(q))-1] / v(vdd)[length(v(vdd))-1]
set qhi = "$&qend"
setplot const
if $qlo > 0.2 or $qhi < 0.8
  echo "comparator does not decide both ways: $qlo $qhi"
  quit 1
end

* bisection: Q is 1 above the switching point
while steps < 14
  setplot const
  let mid = (lo + hi) / 2
  alterparam vdiff = $&mid
  reset
  tran 2n 3.2u
  let qend = v(q)[length(v(q))-1] / v(vdd)[length(v(vdd))-1]
  set qstep = "$&qend"
  setplot const
  let q1 = $qstep
  if q1 > 0.2 and q1 < 0.8
    let bad = bad + 1
  end
  if q1 > 0.5
    let hi = mid
  else
    let lo = mid
  end
  let steps = steps + 1
end
if bad > 0
  echo "comparator output left between levels in $&bad steps"
  quit 1
end
let offset = 1000 * (lo + hi) / 2
echo "offset_mv = $&offset"
quit 0
.endc
.end
