Slavant PTAT cell: operating point, start-up from 0 V and settling
* ============================================================================
* ptat.sp  The ptat block with the VF target's diode on ST, as in the reference
* ============================================================================
.include analog/bias.spice


* ----------------------------------------------------------------------------
* Supplies from 0 V: VDD and REF ramp up in 1 us at t = 0, IBIAS with VDD
* ----------------------------------------------------------------------------
Vdd    vdd   0 dc {vdd} pwl(0 0 1u {vdd})
Ibias  vdd   ibias 1u
Xbias  ibias pb nb iref vdd 0 bias
Vref   refs  0 dc 0.9 pwl(0 0 1u 0.9)
Rref   refs  ref 10k
Vddp   vdd   vddp 0
Xpt    ref st pp np pb vddp 0 ptat

* the reference's loads: the VF target (four PP units into a finger of the
* stage's input in a diode, standing on ST) and the PF sense (29 XMA fingers
* under three load fingers in a diode)
XPVT   vt pp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=4 nf=4
+ ad=4.64 as=4.64 pd=34.32 ps=34.32
XNVT   vt vt st 0 sky130_fd_pr__nfet_01v8 W=1.5 L=2 nf=1
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
XPSD   pd pd vdd vdd sky130_fd_pr__pfet_01v8_lvt W=24 L=8 nf=3
+ ad=6.96 as=6.96 pd=49.74 ps=49.74
XNSD   pd np 0 0 sky130_fd_pr__nfet_01v8 W=116 L=2 nf=29
+ ad=33.64 as=33.64 pd=248.82 ps=248.82

.control
set num_threads=1
save v(st) v(vdd) v(xpt.sp) v(xpt.sb) v(vt) i(vddp) i(vdd)
+ @m.xpt.xma.msky130_fd_pr__nfet_01v8[id] @m.xpt.xma.msky130_fd_pr__nfet_01v8[gm]
+ @m.xpt.xmb.msky130_fd_pr__nfet_01v8[id] @m.xpt.xmb.msky130_fd_pr__nfet_01v8[gm]
+ @m.xnsd.msky130_fd_pr__nfet_01v8[id] @m.xpvt.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xpt.xnp.msky130_fd_pr__nfet_01v8_lvt[id]
op
let st_op = v(st)
let st_mv = 1000*v(st)
let sb_mv = 1000*v(xpt.sb)
let ip_ua = 1e6*@m.xpt.xnp.msky130_fd_pr__nfet_01v8_lvt[id]
let ia_ua = 1e6*@m.xpt.xma.msky130_fd_pr__nfet_01v8[id]
let ib_ua = 1e6*@m.xpt.xmb.msky130_fd_pr__nfet_01v8[id]
let gmid_a = @m.xpt.xma.msky130_fd_pr__nfet_01v8[gm]/@m.xpt.xma.msky130_fd_pr__nfet_01v8[id]
let gmid_b = @m.xpt.xmb.msky130_fd_pr__nfet_01v8[gm]/@m.xpt.xmb.msky130_fd_pr__nfet_01v8[id]
let it_ua = 1e6*abs(@m.xpvt.msky130_fd_pr__pfet_01v8_lvt[id])
let isd_ua = 1e6*abs(@m.xnsd.msky130_fd_pr__nfet_01v8[id])
let icell_ua = 1e6*abs(i(vddp))
echo "st_mv = $&st_mv"
echo "sb_mv = $&sb_mv"
echo "i_p_ua = $&ip_ua"
echo "i_a_ua = $&ia_ua"
echo "i_b_ua = $&ib_ua"
echo "gmid_a = $&gmid_a"
echo "gmid_b = $&gmid_b"
echo "i_target_ua = $&it_ua"
echo "i_pf_sense_ua = $&isd_ua"
echo "cell_supply_ua = $&icell_ua"
set st_final = $&st_op
setplot const

* ---- start-up: every node from 0 V, the supplies ramped at t = 0 ----
tran 0.1u 150u uic
meas tran st_100 find v(st) at=100u
meas tran vt_100 find v(vt) at=100u
let st_err = 1000*(st_100 - $st_final)
let st_err_abs = abs(st_err)
echo "st_at_100us_err_mv = $&st_err"
echo "st_settle_err_mv = $&st_err_abs"
* the time after which ST stays within 1 mV of its final value
let dev = abs(v(st) - $st_final)
meas tran t_in when dev=1m fall=last
let t_us = 1e6*t_in
echo "st_settled_1mv_us = $&t_us"
.endc
.end
