Slavant levels: DC trim search at 1 uA, DAC range and excursions at other currents
* ============================================================================
* levels.sp  Output DC level against trim code and photocurrent
* ============================================================================
.include analog/slavant.spice
.include analog/adaptive_core.spice
.include analog/ptat.spice
.include analog/reference.spice
.include analog/trim_dac.spice

.include benches/trim_fixture.inc
* photocurrent
Iph     in 0 1u

.control
set num_threads=1
op
let supply = v(vdd)
set vsup = "$&supply"

* code 16, untrimmed
alter vd4 dc = $vsup
op
let untrimmed = v(out)
echo "untrimmed_v = $&untrimmed"

* codes 0 and 31, the DAC's range
alter vd4 dc = 0
op
let low = v(out)
set low = "$&low"
echo "low_v = $low"
alter vd0 dc = $vsup
alter vd1 dc = $vsup
alter vd2 dc = $vsup
alter vd3 dc = $vsup
alter vd4 dc = $vsup
op
let high = v(out)
let lsb = (high - $low)/31*1000
echo "high_v = $&high"
echo "lsb_mv = $&lsb"

.include benches/trim_search.inc
echo "trimmed_v = $&trimmed"

* other currents with the 1 uA code
alter iph dc = 10n
op
let excursion = abs(v(out) - 0.9)*1000
echo "excursion_10n_mv = $&excursion"
alter iph dc = 100n
op
let excursion = abs(v(out) - 0.9)*1000
echo "excursion_100n_mv = $&excursion"
alter iph dc = 10u
op
let excursion = abs(v(out) - 0.9)*1000
echo "excursion_10u_mv = $&excursion"
.endc
.end
