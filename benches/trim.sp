Slavant trim: whole circuit at 1 uA from the operating point
* ============================================================================
* trim.sp  Power-up trim timing and level with the logic in d_cosim
* ============================================================================
.include analog/slavant.spice
.include analog/adaptive_core.spice
.include analog/reference.spice
.include analog/trim_dac.spice

* The operating point at 1 uA with reset low; released at 100 us, the least reset
* that the pin table allows once supplies, references and light are steady. The
* operating point has the trim code unknown, so the chain needs that time to settle.

* ----------------------------------------------------------------------------
* Supplies, references and photodiode
* ----------------------------------------------------------------------------
Vsupply vdd 0 {vdd}
Vground vss 0 0
Ibias   vdd ibias 1u
Rbias   vdd ibias 100meg
Vref    ref_src 0 0.9
Rref    ref_src ref 10k
Cref    ref 0 1p
Iph     in 0 1u
Cpd     in 0 1p
Rpd     in 0 1g

* ----------------------------------------------------------------------------
* Clock and reset through source resistance
* ----------------------------------------------------------------------------
Vclk   clk_src 0 PULSE(0 {vdd} 0.5u 5n 5n 495n 1u)
Rclk   clk_src clk 100
Vrst   rst_src 0 PWL(0 0 100u 0 100.005u {vdd})
Rrst   rst_src rst_n 1k

Xdut vdd vss in out ref ibias clk rst_n done slavant
Cout  out 0 2p
Cdone done 0 10f

.control
set num_threads=1
save v(out) v(done) v(clk)
tran 20n 135u 0 100n
wrdata trim.txt v(out) v(done) v(clk)
.endc
.end
