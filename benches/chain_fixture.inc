* ============================================================================
* chain_fixture.inc  Chain around the adaptive core, photocurrent left out
* ============================================================================
* Supplies, bias, REF through 1 kOhm and the reference, the main front end
* with the photodiode's 1 pF and 1 GOhm, the conditioning stage, the core
* with reset released, code 16 of the trim DAC and 2 pF at OUT. Each deck adds
* its own photocurrent Iph from IN to ground.

* supplies, bias, REF and the replica servos
Vdd    vdd   0 dc {vdd} ac 0
Ibias  vdd   ibias 1u
Xbias  ibias pb nb iref vdd 0 bias
Vref   refs  0 0.9
Rref   refs  ref 1k
Xref   iref ref vc vdg pl vf pf pb nb rstb vdd 0 reference

* main front end and conditioning stage
Cpd    in    0 1p
Rpd    in    0 1G
Xfe    in fe fe pb vdd 0 front_end
Xcond  fe co vc vdg pf vdd 0 conditioning

* core, reset released, trim DAC at code 16 (16 units on), 2 pF at OUT
Vrstb  rstbs 0 {vdd}
Rrstb  rstbs rstb 1k
Xcore  co fe out vr pl vf rstb pb nb vdd 0 adaptive_core
Xd1  0 out pb vdd 0 dac_unit
Xd2  0 out pb vdd 0 dac_unit
Xd3  0 out pb vdd 0 dac_unit
Xd4  0 out pb vdd 0 dac_unit
Xd5  0 out pb vdd 0 dac_unit
Xd6  0 out pb vdd 0 dac_unit
Xd7  0 out pb vdd 0 dac_unit
Xd8  0 out pb vdd 0 dac_unit
Xd9  0 out pb vdd 0 dac_unit
Xd10 0 out pb vdd 0 dac_unit
Xd11 0 out pb vdd 0 dac_unit
Xd12 0 out pb vdd 0 dac_unit
Xd13 0 out pb vdd 0 dac_unit
Xd14 0 out pb vdd 0 dac_unit
Xd15 0 out pb vdd 0 dac_unit
Xd16 0 out pb vdd 0 dac_unit
Cout   out   0 2p
