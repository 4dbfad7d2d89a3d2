Slavant noise: input-referred noise 10 Hz to 10 kHz at 10 nA and 10 uA
* ============================================================================
* noise.sp  .noise of the chain, plus the photocurrent's own shot noise
* ============================================================================
.include analog/slavant.spice
.include analog/adaptive_core.spice
.include analog/ptat.spice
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
Iph     in 0 DC 10n AC 1
Cpd     in 0 1p
Rpd     in 0 1g

* ----------------------------------------------------------------------------
* Mid code 16, comparator idle, reset released
* ----------------------------------------------------------------------------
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

* Each device's share of the integrated input noise is written to noise_10n.txt and
* noise_10u.txt; scripts/noise_share.py prints the VR path's and the replica's shares.
* ngspice current sources are noiseless: the photocurrent's shot noise, 2 q I over
* the band, is added below and printed apart. The comparator's clock is stopped after
* the trim, so .noise of the idle circuit stands for the running one.
.control
set num_threads=1
let charge = 1.602177e-19
let band = 10k - 10

* 10 nA
noise v(out) iph dec 20 10 10k 1
setplot noise1
let density = inoise_spectrum
* 20 points a decade from 10 Hz: 10 Hz, 100 Hz and 1 kHz are points 0, 20 and 40,
* and 30 Hz lies between points 9 and 10, interpolated on log scales
let d10 = density[0]
let d100 = density[20]
let d1k = density[40]
let share = (log10(30) - log10(frequency[9]))/(log10(frequency[10]) - log10(frequency[9]))
let d30 = exp((1 - share)*ln(density[9]) + share*ln(density[10]))
let ratio = d10/d1k
echo "density_10n_10hz = $&d10"
echo "density_10n_30hz = $&d30"
echo "density_10n_100hz = $&d100"
echo "density_10n_1khz = $&d1k"
echo "density_ratio_10n = $&ratio"
setplot noise2
print all > noise_10n.txt
let circuit = inoise_total
let shot = sqrt(2*charge*10n*band)
let total = sqrt(circuit^2 + shot^2)
let pct = total/10n*100
let circuit_pct = circuit/10n*100
let shot_pct = shot/10n*100
echo "noise_10n_pct = $&pct"
echo "circuit_10n_pct = $&circuit_pct"
echo "shot_10n_pct = $&shot_pct"

* 10 uA
alter iph dc = 10u
noise v(out) iph dec 20 10 10k 1
setplot noise4
print all > noise_10u.txt
let circuit = inoise_total
let shot = sqrt(2*charge*10u*band)
let total = sqrt(circuit^2 + shot^2)
let pct = total/10u*100
let circuit_pct = circuit/10u*100
echo "noise_10u_pct = $&pct"
echo "circuit_10u_pct = $&circuit_pct"
.endc
.end
