Slavant light steps: OUT's recovery after three decades up and down
* ============================================================================
* vr_step.sp  Light steps of three decades, reset released, code 16
* ============================================================================
* The photocurrent steps from 10 nA to 10 uA at 1 ms and back at 201 ms; FE
* moves about 0.23 V each way. OUT must be back within 350 mV of 0.9 V
* 200 ms after each step, which needs the VR low-pass to settle as its pole.
.include analog/bias.spice
.include analog/ptat.spice
.include analog/reference.spice
.include analog/adaptive_core.spice

* ----------------------------------------------------------------------------
* Chain around the core, and the photocurrent stepping 10 nA to 10 uA and back
* ----------------------------------------------------------------------------
.include benches/chain_fixture.inc
Iph    in    0 dc 10n pwl(0 10n 1m 10n 1.01m 10u 201m 10u 201.01m 10n)

.control
set num_threads=1
save v(out) v(vr) v(fe)
tran 50u 401m 0 200u
meas tran out_up find v(out) at=201m
meas tran out_down find v(out) at=400.9m
meas tran vr_lo find v(vr) at=0.9m
meas tran vr_hi find v(vr) at=200.9m
meas tran vr_end find v(vr) at=400.9m
if ( out_up = 0 ) or ( out_down = 0 )
  echo "measurement failed"
  quit 1
end
let up_err = abs(out_up - 0.9)*1000
let down_err = abs(out_down - 0.9)*1000
echo "step_up_out_v = $&out_up"
echo "step_up_err_mv = $&up_err"
echo "step_down_out_v = $&out_down"
echo "step_down_err_mv = $&down_err"
* time constants seen at VR: 63 % of each swing
let vr63u = vr_lo + 0.632*(vr_hi - vr_lo)
let vr63d = vr_hi - 0.632*(vr_hi - vr_end)
meas tran t63u when v(vr)=vr63u cross=1 from=1m to=201m
meas tran t63d when v(vr)=vr63d cross=1 from=201m to=401m
let tau_up = (t63u - 1.01m)*1000
let tau_down = (t63d - 201.01m)*1000
echo "vr_tau_up_ms = $&tau_up"
echo "vr_tau_down_ms = $&tau_down"
wrdata vr_step.txt v(out) v(vr)
.endc
.end
