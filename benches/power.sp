Slavant power: supply current at 10 uA, averaged after the trim
* ============================================================================
* power.sp  Whole circuit at 10 uA, trim logic in d_cosim
* ============================================================================
.include analog/slavant.spice
.include analog/adaptive_core.spice
.include analog/ptat.spice
.include analog/reference.spice
.include analog/trim_dac.spice

Vsupply vdd 0 {vdd}
Vground vss 0 0
Vbsup   bsup 0 {vdd}
Ibias   bsup ibias 1u
Rbias   bsup ibias 100meg
Vref    ref_src 0 0.9
Rref    ref_src ref 10k
Cref    ref 0 1p
Iph     in 0 10u
Cpd     in 0 1p
Rpd     in 0 1g

Vclk   clk_src 0 PULSE(0 {vdd} 0.5u 5n 5n 495n 1u)
Rclk   clk_src clk 100
Vrst   rst_src 0 PWL(0 0 5u 0 5.005u {vdd})
Rrst   rst_src rst_n 1k

Xdut vdd vss in out ref ibias clk rst_n done slavant
Cout  out 0 2p
Cdone done 0 10f

* The supply feeds the photocurrent through the feedback device, so it is counted.
* IBIAS comes from the chip's bias block through its own source and is not.
.control
set num_threads=1
save v(done) v(vdd) i(vsupply)
tran 10n 45u
meas tran idd avg i(vsupply) from=30u to=45u
meas tran done_v find v(done) at=30u
if done_v > 0.9
  let supply = -idd*v(vdd)[0]*1e6
  echo "supply_uw = $&supply"
end
.endc
.end
