Slavant retrim: re-trim at 1 uA from a chip settled at 10 nA, with the minimum reset
* ============================================================================
* retrim.sp  Re-trim after a step from 10 nA to 1 uA, reset held 100 us
* ============================================================================
.include analog/slavant.spice
.include analog/adaptive_core.spice
.include analog/reference.spice
.include analog/trim_dac.spice

*   0 us     operating point at 10 nA, reset low; released at 5 us, trim at 10 nA,
*            so the chip sits at 10 nA with VR settled there
*   40 us    light up to 1 uA and reset low for the required 100 us
*   140 us   reset released, re-trim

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
Iph     in 0 PWL(0 10n 40u 10n 40.1u 1u)
Cpd     in 0 1p
Rpd     in 0 1g

* ----------------------------------------------------------------------------
* Clock and reset through source resistance
* ----------------------------------------------------------------------------
Vclk   clk_src 0 PULSE(0 {vdd} 0.5u 5n 5n 495n 1u)
Rclk   clk_src clk 100
Vrst   rst_src 0 PWL(0 0 5u 0 5.005u {vdd} 40u {vdd} 40.005u 0 140u 0 140.005u {vdd})
Rrst   rst_src rst_n 1k

Xdut vdd vss in out ref ibias clk rst_n done slavant
Cout  out 0 2p
Cdone done 0 10f

.control
set num_threads=1
save v(out) v(done) v(clk)
tran 20n 175u 0 100n
wrdata retrim.txt v(out) v(done) v(clk)
.endc
.end
