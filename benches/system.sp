Slavant system: power-up, reset, trim and 5 % contrast at 1 uA
* ============================================================================
* system.sp  Whole circuit from 0 V with the trim logic in d_cosim
* ============================================================================
.include analog/slavant.spice
.include analog/adaptive_core.spice
.include analog/ptat.spice
.include analog/reference.spice
.include analog/trim_dac.spice

* ----------------------------------------------------------------------------
* Supplies and references, ramped from 0 V
* ----------------------------------------------------------------------------
Vsupply vdd_src 0 PWL(0 0 10u {vdd})
Rsupply vdd_src vdd 2
Vground vss 0 0
Ibias   vdd ibias PWL(0 0 10u 1u)
Rbias   vdd ibias 100meg
Vref    ref_src 0 PWL(0 0 10u 0.9)
Rref    ref_src ref 10k
Cref    ref 0 1p

* ----------------------------------------------------------------------------
* Photodiode: 1 uA, 5 % contrast at 1 kHz from 200 us, three periods
* ----------------------------------------------------------------------------
* The light comes up with the supply, so an unpowered IN is never pulled below ground.
Iramp  in 0 PWL(0 0 10u 1u)
Imod   in 0 SIN(0 50n 1k 200u)
Cpd    in 0 1p
Rpd    in 0 1g

* ----------------------------------------------------------------------------
* Clock and reset through source resistance; reset released at 100 us
* ----------------------------------------------------------------------------
* 40 clock cycles from 95 us cover the trim, which ends within 17 cycles of the
* release; the clock is then held low so that the modulation run stays short. The
* five cycles in reset reset the logic, which holds no reset from time zero in d_cosim.
Vclk   clk_src 0 PULSE(0 {vdd} 95.5u 5n 5n 495n 1u 40)
Rclk   clk_src clk 100
Vrst   rst_src 0 PWL(0 0 100u 0 100.005u {vdd})
Rrst   rst_src rst_n 1k

* ----------------------------------------------------------------------------
* Device under test, ADC load on OUT
* ----------------------------------------------------------------------------
Xdut vdd vss in out ref ibias clk rst_n done slavant
Cout out 0 2p
Cdone done 0 10f

.control
set num_threads=1
save v(out) v(done) v(clk) i(vsupply)
tran 1u 3.2m 0 2u uic
wrdata system.txt v(out) v(done) v(clk)
.endc
.end
