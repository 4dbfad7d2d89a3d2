* ============================================================================
* trim_logic.spice  Trim search in d_cosim with kit cell buffers
* ============================================================================
* rtl/trim_sar.sv runs in Icarus through d_cosim; the image is built by
* 'make rtl' at build/rtl/trim_sar.vvp. The comparator decides on the rising
* edge of CLKC, which is the falling edge of CLK while CLK_EN is high.
.subckt trim_logic CLK RST_N CMP D0 D1 D2 D3 D4 DONE CLKC RSTB VDD VSS scale=1

* input bridges
Ain [CLK RST_N CMP] [clk_d rst_n_d cmp_d] trim_in
* one threshold: a band between in_low and in_high reads as unknown, and
* Icarus takes 0 to x and x to 1 as two rising edges of CLK
.model trim_in adc_bridge in_low=0.8 in_high=0.8 rise_delay=1n fall_delay=1n

* search logic; outputs in port order: D[4:0], DONE, CLK_EN, RSTB
Asar [clk_d rst_n_d cmp_d] [d4_d d3_d d2_d d1_d d0_d done_d clk_en_d rstb_d] trim_sar
.model trim_sar d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_sar.vvp"]

* output bridges, 5 ns edges, into kit cells only
Aout [d0_d d1_d d2_d d3_d d4_d done_d clk_en_d rstb_d] [DA0 DA1 DA2 DA3 DA4 DONEA CLK_EN RSTBA] trim_out
.model trim_out dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise=5n t_fall=5n

* output buffers
Xbuf0 DA0 VSS VSS VDD VDD D0 sky130_fd_sc_hd__buf_2
Xbuf1 DA1 VSS VSS VDD VDD D1 sky130_fd_sc_hd__buf_2
Xbuf2 DA2 VSS VSS VDD VDD D2 sky130_fd_sc_hd__buf_2
Xbuf3 DA3 VSS VSS VDD VDD D3 sky130_fd_sc_hd__buf_2
Xbuf4 DA4 VSS VSS VDD VDD D4 sky130_fd_sc_hd__buf_2
Xbufdone DONEA VSS VSS VDD VDD DONE sky130_fd_sc_hd__buf_2
Xbufrstb RSTBA VSS VSS VDD VDD RSTB sky130_fd_sc_hd__buf_2

* comparator clock: CLK inverted, then gated glitch-free by CLK_EN
Xclkinv CLK VSS VSS VDD VDD CLKI sky130_fd_sc_hd__clkinv_1
Xgate CLKI CLK_EN VSS VSS VDD VDD CLKC sky130_fd_sc_hd__dlclkp_1

* wire loads, estimated
Cw_da0 DA0 VSS 1f
Cw_da1 DA1 VSS 1f
Cw_da2 DA2 VSS 1f
Cw_da3 DA3 VSS 1f
Cw_da4 DA4 VSS 1f
Cw_donea DONEA VSS 1f
Cw_rstba RSTBA VSS 1f
Cw_clk_en CLK_EN VSS 1f
Cw_clki CLKI VSS 2f
.ends trim_logic
