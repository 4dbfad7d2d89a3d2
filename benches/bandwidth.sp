Slavant bandwidth: contrast gain against frequency at 10 nA
* ============================================================================
* bandwidth.sp  Upper -3 dB point against the 1 kHz gain
* ============================================================================
.include analog/slavant.spice
.include analog/adaptive_core.spice
.include analog/ptat.spice
.include analog/reference.spice
.include analog/trim_dac.spice

* ----------------------------------------------------------------------------
* Supplies, references and photodiode at 10 nA
* ----------------------------------------------------------------------------
Vsupply vdd 0 {vdd}
Vground vss 0 0
Ibias   vdd ibias 1u
Rbias   vdd ibias 100meg
Vref    ref_src 0 0.9
Rref    ref_src ref 10k
Iph     in 0 DC 10n AC 1
Cpd     in 0 1p
Rpd     in 0 1g

* ----------------------------------------------------------------------------
* Mid code 16, comparator idle, reset released
* ----------------------------------------------------------------------------
* The response hardly depends on the code: the DAC is a current source at OUT.
Vd0   d0 0 0
Vd1   d1 0 0
Vd2   d2 0 0
Vd3   d3 0 0
Vd4   d4 0 {vdd}
Vclkc clkc 0 0
Vrstb rstb 0 {vdd}
Ccmp  cmp 0 5f

Xdut vdd vss in out ref ibias clkc rstb cmp d0 d1 d2 d3 d4 slavant_analog
Cout out 0 2p

.control
set num_threads=1
ac dec 40 1 100meg
let gain = vdb(out)
meas ac gain_1k find gain at=1k
let corner = gain_1k - 3
meas ac f3db when gain=corner fall=last
if f3db > 1k
  let bw = f3db/1000
  echo "bw_10n_khz = $&bw"
end
let transimpedance = 10^(gain_1k/20)
echo "transimpedance_10n_ohm = $&transimpedance"
.endc
.end
