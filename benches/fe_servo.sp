Slavant servo OTA output range, offset and supply current
* ============================================================================
* fe_servo.sp  Servo OTA DC characteristics
* ============================================================================
.include analog/bias.spice
.include analog/servo.spice

Vdd    vdd   0 {vdd}
Ibias  vdd   ibias 1u
Xbias  ibias pb nb iref vdd 0 bias

* servo on its own supply branch, so its current can be read
Vsup   vdd   vdds 0
Vref   ref   0 0.9
Rref   ref   inn 10k
Vin    inx   0 0.9
Rin    inx   inp 10k
Xsrv   inp inn out pb vdds 0 servo
XCs    out   0 sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
XMg    vdd out vdd vdd sky130_fd_pr__pfet_01v8 W=7.5 L=0.42 nf=2 ad=2.175 as=2.175 pd=16.16 ps=16.16

* unity-gain copy for the offset
Vcm    cm    0 0.9
Rcm    cm    inpu 10k
Xbuf   inpu outu outu pb vdd 0 servo
XCu    outu  0 sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4

.control
set num_threads=1
alter vin dc = 0.88
op
let out_low = v(out)
echo "servo_low_v = $&out_low"
alter vin dc = 0.92
op
let out_high = v(out)
let offset = 1000*(v(outu) - v(inpu))
let supply = 1e6*i(vsup)
echo "servo_high_v = $&out_high"
echo "servo_offset_mv = $&offset"
echo "servo_supply_ua = $&supply"
dc vin 0.895 0.905 0.0001
let gain = deriv(v(out))
let gmax = vecmax(gain)
let gain_db = 20*log10(gmax)
echo "servo_gain_db = $&gain_db"
.endc
.end
