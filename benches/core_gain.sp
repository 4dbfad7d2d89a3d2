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
.include analog/ptat.spice
.include analog/reference.spice
.include analog/adaptive_core.spice

* ----------------------------------------------------------------------------
* Chain around the core under test, and the photocurrent at 1 uA
* ----------------------------------------------------------------------------
.include benches/chain_fixture.inc
Iph    in    0 dc 1u ac 10p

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
