Slavant adaptive core: stage gain from CO to OUT at 1 kHz, 1 uA of light
* ============================================================================
* core_gain.sp  Gain of the drawn core's adaptive stage, CO to OUT
* ============================================================================
* The core under test is fed as in the chip: FE from the main front end at
* 1 uA, CO from the conditioning stage, PL, VF, VC and VDG from the reference
* (its servos and filters), PB and NB from the bias block at IBIAS = 1 uA.
* Code 16 of the trim DAC at OUT, 2 pF load. The figure is the ratio of OUT
* to CO at 1 kHz, far above the VR low-pass pole, so it is the stage alone.
.include analog/bias.spice
.include analog/servo.spice
.include analog/front_end.spice
.include analog/conditioning.spice
.include analog/dac_unit.spice
.include analog/adaptive_gain.spice
.include analog/vr_generator.spice
.include analog/reference.spice
.include analog/adaptive_core.spice

* ----------------------------------------------------------------------------
* Supplies, bias, REF through 1 kOhm, reset released through 1 kOhm
* ----------------------------------------------------------------------------
Vdd    vdd   0 {vdd}
Ibias  vdd   ibias 1u
Xbias  ibias pb nb iref vdd 0 bias
Vref   refs  0 0.9
Rref   refs  ref 1k
Xref   iref ref vc vdg pl vf pb nb rstb vdd 0 reference
Vrstb  rstbs 0 {vdd}
Rrstb  rstbs rstb 1k

* ----------------------------------------------------------------------------
* Main front end and conditioning stage: photodiode as 1 uA with 1 pF, 1 GOhm
* ----------------------------------------------------------------------------
Iph    in    0 dc 1u ac 10p
Cpd    in    0 1p
Rpd    in    0 1G
Xfe    in fe fe pb vdd 0 front_end
Xcond  fe co vc vdg pb nb vdd 0 conditioning

* ----------------------------------------------------------------------------
* Core under test, trim DAC at code 16 (16 units on), 2 pF at OUT
* ----------------------------------------------------------------------------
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

.control
set num_threads=1
save v(co) v(out) v(vr)
op
let out_dc = v(out)
let vr_dc = v(vr)
echo "out_v = $&out_dc"
echo "vr_v = $&vr_dc"
ac lin 1 1k 1k
let g = mag(v(out))/mag(v(co))
if ( g = 0 )
  echo "measurement failed"
  quit 1
end
let gain_db = db(g)
echo "gain_db = $&gain_db"
.endc
.end
