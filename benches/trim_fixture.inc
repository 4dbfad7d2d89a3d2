* ============================================================================
* trim_fixture.inc  Whole analog chain with the trim code from the bench
* ============================================================================
* Supplies, IBIAS, REF through 10 kOhm, the photodiode's 1 pF and 1 GOhm, the
* trim code D0 to D4 from sources through 1 kOhm, the comparator idle, reset
* released and 2 pF at OUT. Each deck adds its own photocurrent Iph from IN to
* ground.

* ----------------------------------------------------------------------------
* Supplies, references and photodiode
* ----------------------------------------------------------------------------
Vsupply vdd 0 {vdd}
Vground vss 0 0
Ibias   vdd ibias 1u
Rbias   vdd ibias 100meg
Vref    ref_src 0 0.9
Rref    ref_src ref 10k
Cpd     in 0 1p
Rpd     in 0 1g

* ----------------------------------------------------------------------------
* Trim code from the bench, comparator idle, reset released
* ----------------------------------------------------------------------------
Vd0   d0_src 0 0
Vd1   d1_src 0 0
Vd2   d2_src 0 0
Vd3   d3_src 0 0
Vd4   d4_src 0 0
Rd0   d0_src d0 1k
Rd1   d1_src d1 1k
Rd2   d2_src d2 1k
Rd3   d3_src d3 1k
Rd4   d4_src d4 1k
Vclkc clkc 0 0
Vrstb rstb_src 0 {vdd}
Rrstb rstb_src rstb 1k
Ccmp  cmp 0 5f

Xdut vdd vss in out ref ibias clkc rstb cmp d0 d1 d2 d3 d4 slavant_analog
Cout out 0 2p
