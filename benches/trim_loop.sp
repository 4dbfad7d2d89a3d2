* trim_loop  Power-up trim of the output level at 1 MHz
.include analog/trim_logic.spice
.include analog/comparator.spice
.include analog/trim_dac.spice
.include analog/dac_unit.spice
.include analog/bias.spice

.param vdd=1.8
* OUT's distance from 0.9 V at code 16, before the trim
.param untrimmed=0.12
* the adaptive stage stand-in: code 16 of 118 nA units into 150 kOhm
.param vbase={0.9-16*118n*150k+untrimmed}
.param trelease=3.2u
* trel in the control section repeats trelease

Vdd VDD 0 {vdd}

* 1 uA reference from the chip, with its output resistance
Ibias VDD IBIAS 1u
Rbias VDD IBIAS 100Meg
Xbias IBIAS PB NB IREF VDD 0 bias
Riref VDD IREF 100k

* REF from the chip, through its source resistance
Vref SR 0 0.9
Rref SR REF 10k
Cref REF 0 1p

* adaptive stage output stand-in: 150 kOhm of kit poly to vbase, 2 pF
Vbase SB 0 {vbase}
XRout SB OUT 0 sky130_fd_pr__res_high_po_0p35 L=150
Cout OUT 0 2p

* 1 MHz clock and reset, 5 ns edges, through source resistance
Vclk CK 0 PULSE(0 {vdd} 0.5u 5n 5n 495n 1u)
Rclk CK CLK 1k
Vrst RS 0 PWL(0 0 {trelease} 0 {trelease+5n} {vdd})
Rrst RS RST_N 1k

Xlogic CLK RST_N CMP D0 D1 D2 D3 D4 DONE CLKC RSTB VDD 0 trim_logic
Xcmp CLKC OUT REF CMP VDD 0 comparator
Xdac D0 D1 D2 D3 D4 OUT PB VDD 0 trim_dac

.control
set num_threads=1
save v(out) v(done) v(d0) v(d1) v(d2) v(d3) v(d4) v(vdd) v(clkc) v(cmp)
tran 2n 28u 0 10n
let trel = 3.2u
let half = v(vdd)[0] / 2
let high = v(done) gt half
if vecmax(high) < 1
  echo "DONE never rose"
  quit 1
end
let tdone = vecmax(time * (1 - high))
if tdone > 24u
  echo "DONE too late to settle"
  quit 1
end
let last = length(time) - 1
let level = v(out)[last]
let bits = (v(d0)[last] gt half) + 2*(v(d1)[last] gt half) + 4*(v(d2)[last] gt half) + 8*(v(d3)[last] gt half) + 16*(v(d4)[last] gt half)
let outside = (abs(v(out) - 0.9) gt 0.05) * (time gt trel)
let tentry = vecmax(time * outside)
if abs(level - 0.9) > 0.05
  let tentry = time[last]
end
if tentry < trel
  let tentry = trel
end
let cycles = (tentry - trel) / 1u
let done_cycles = (tdone - trel) / 1u
echo "level_v = $&level"
echo "code = $&bits"
echo "cycles = $&cycles"
echo "done_cycles = $&done_cycles"
quit 0
.endc
.end
