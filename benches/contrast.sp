Slavant contrast: 5 % contrast at five currents with the code trimmed at 1 uA
* ============================================================================
* contrast.sp  Amplitude, distortion and swing from transients
* ============================================================================
.include analog/slavant.spice
.include analog/adaptive_core.spice
.include analog/ptat.spice
.include analog/reference.spice
.include analog/trim_dac.spice

.include benches/trim_fixture.inc
* photocurrent, 5 % contrast at 1 kHz
Iph     in 0 DC 1u SIN(1u 50n 1k)

.control
set num_threads=1
op
let supply = v(vdd)
set vsup = "$&supply"

.include benches/trim_search.inc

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
* 1.5 uA: near the peak of the amplitude against current at 70 C
alter @iph[sin] = [ 1.5u 75n 1k ]
alter iph dc = 1.5u
tran 1u 5m 0 2u
wrdata contrast_1u5.txt v(out)
alter @iph[sin] = [ 10u 500n 1k ]
alter iph dc = 10u
tran 1u 5m 0 2u
wrdata contrast_10u.txt v(out)
.endc
.end
