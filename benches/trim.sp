Slavant trim: re-trim after a light step, then a trim with the clock started at release
* ============================================================================
* trim.sp  Two trims of one chip at 1 uA with the logic in d_cosim
* ============================================================================
.include analog/slavant.spice
.include analog/adaptive_core.spice
.include analog/ptat.spice
.include analog/reference.spice
.include analog/trim_dac.spice

*   0 us     operating point at 10 nA, reset high, clock stopped: VR settled at 10 nA
*   1 us     light up to 1 uA and reset asserted for 100 us
*   81 us    clock starts and runs through the last 20 us of reset
*   101 us   release, first trim
*   125 us   clock stopped, reset asserted for 100 us
*   225 us   release, clock starts at release, second trim
* The comparator's clock is gated off in reset, so a clock that runs through the
* whole reset reaches the analog only through the logic's input cells.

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
Iph     in 0 PWL(0 10n 1u 10n 1.1u 1u)
Cpd     in 0 1p
Rpd     in 0 1g

* ----------------------------------------------------------------------------
* Clock in two bursts and reset, through source resistance
* ----------------------------------------------------------------------------
Vclka  clk_mid 0 PULSE(0 {vdd} 81.5u 5n 5n 495n 1u 44)
Vclkb  clk_src clk_mid PULSE(0 {vdd} 225.5u 5n 5n 495n 1u 25)
Rclk   clk_src clk 100
Vrst   rst_src 0 PWL(0 {vdd} 1u {vdd} 1.005u 0 101u 0 101.005u {vdd} 125u {vdd} 125.005u 0 225u 0 225.005u {vdd})
Rrst   rst_src rst_n 1k

Xdut vdd vss in out ref ibias clk rst_n done slavant
Cout  out 0 2p
Cdone done 0 10f

.control
set num_threads=1
save v(out) v(done) v(clk) v(xdut.d0) v(xdut.d1) v(xdut.d2) v(xdut.d3) v(xdut.d4)
tran 20n 250u 0 100n
wrdata trim.txt v(out) v(done) v(clk) v(xdut.d0) v(xdut.d1) v(xdut.d2) v(xdut.d3) v(xdut.d4)
.endc
.end
