* trim_dac  Trim DAC unit current, full scale, linearity and compliance
.include analog/bias.spice
.include analog/trim_dac.spice
.include analog/dac_unit.spice

.param vdd=1.8
.param code=0
.param vout=0.9

Vdd VDD 0 {vdd}

* 1 uA reference from the chip, with its output resistance
Ibias VDD IBIAS 1u
Rbias VDD IBIAS 100Meg
Xbias IBIAS PB NB IREF VDD 0 bias
Riref VDD IREF 100k

* code bits from the logic's output buffers
VD0 D0 0 {vdd*(code - 2*floor(code/2))}
VD1 D1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
VD2 D2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
VD3 D3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
VD4 D4 0 {vdd*(floor(code/16) - 2*floor(code/32))}

* OUT held at its level; the current into Vout is the DAC's
Xdac D0 D1 D2 D3 D4 OUT PB VDD 0 trim_dac
Vout OUT 0 {vout}

.control
set num_threads=1
let currents = vector(32)
let step = 0
while step < 32
  alterparam code = $&step
  reset
  op
  let now = i(vout)
  set now_s = "$&now"
  setplot const
  let currents[step] = $now_s
  let step = step + 1
end
let unit = currents[1] - currents[0]
let full = currents[31] - currents[0]
let lsb = full / 31
let worst = 0
let step = 1
while step < 32
  let error = abs((currents[step] - currents[step - 1]) / lsb - 1)
  if error > worst
    let worst = error
  end
  let step = step + 1
end
let unit_na = 1e9 * unit
let full_ua = 1e6 * full
let leak_na = 1e9 * currents[0]
let lsb_mv = 150e3 * lsb * 1000
echo "unit_na = $&unit_na"
echo "full_ua = $&full_ua"
echo "zero_code_na = $&leak_na"
echo "dnl_lsb = $&worst"
echo "lsb_150k_mv = $&lsb_mv"

* compliance: full scale with OUT 350 mV either side of 0.9 V
alterparam code = 31
alterparam vout = 1.25
reset
op
let high = i(vout)
set high_s = "$&high"
alterparam vout = 0.55
reset
op
let low = i(vout)
set low_s = "$&low"
setplot const
let droop = 100 * ($low_s - $high_s) / $low_s
echo "compliance_pct = $&droop"
quit 0
.endc
.end
