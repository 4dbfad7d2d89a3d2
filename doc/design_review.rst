=====================================
Slavant design review: findings table
=====================================

The plan was reviewed before any circuit existed, and a second set of cases was read from the
plan and the specification later. Each row gives the failing case in brief, its severity, the fix
now in the design or the reason for none, and the bench or run that covers it. The state column
gives what the schematic runs of this revision show; the figures are in the README's results
table and in ``signoff/pending``.

1. First review
===============

The table below lists the twelve findings of the first review.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 17 15

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Bench or run
     - State
   * - R1
     - At 1 uA the VDD-referenced conditioning input moves OUT by about 0.9 V between 1.62 and
       1.8 V, far beyond the DAC's range.
     - high
     - A replica of the chain at the trim point sets PL by a servo, so the replica output
       sits at REF. Its front end runs at quarter scale on IBIAS's 250 nA; its later stages
       run at full or double scale, because their noise reaches the main chain through the
       servos.
     - levels (untrimmed_v, low_v, high_v), dac_covers rows with 10 samples
     - met at every corner with 10 samples
   * - R2
     - The conditioning gain follows VDD - V_deg - FE, about 3 dB per 100 mV of supply.
     - high
     - The replica sets VDG by a second servo so the replica conditioning stage carries its
       design current.
     - contrast, chain_gain at three corners
     - open: the triode device cannot absorb the supply and threshold spread (section 3)
   * - R3
     - The headroom budget guarded the FE load, not the conditioning input.
     - high
     - The conditioning input keeps V_SG - abs(V_tp) of at least -50 mV at 10 uA, 1.62 V, ss,
       0 C; FE(1 uA) at most 0.8 V there; Mfb body tied to its source; M1 in weak inversion.
     - headroom (cond_margin_mv)
     - met: +13 mV at ss_cold, with VDG from a search that stands in for the servo
   * - R4
     - A native feedback device puts FE near M1's saturation voltage at 10 nA.
     - high
     - Mfb is nfet_01v8_lvt; FE - V_dsat(M1) of at least 150 mV at 10 nA, ff_hot.
     - headroom (m1_margin_mv)
     - met (324 mV at ff_hot)
   * - R5
     - A VR path cancelling all the DC with a high pole raises the input-referred noise 4 to
       30 times at 10 Hz.
     - high
     - k between 0.6 and 0.8, f_p 1 to 20 Hz, at least 20 pF, 20 uV after FE; density at
       10 Hz within three times the 1 kHz value.
     - noise (densities at 10, 30, 100 Hz and 1 kHz, VR path's and replica's shares)
     - rows met at tt (0.285 and 0.253 %), VR path about 1 % of the noise power; open at
       ss_cold and ff_hot, and the 10 Hz density is about 9 times the 1 kHz value
   * - R6
     - A device in a current path cannot give the 53 to 530 MOhm of the VR low-pass.
     - medium
     - A weak-inversion PMOS pass device that carries no DC, on a 25 pF MIM capacitor.
     - vr_pole (f_p at 10 nA, 1 uA, 10 uA)
     - met: 3.6 to 7.6 Hz at every corner
   * - R7
     - A slow VR pole needs tens of milliseconds to settle at power-up.
     - high
     - RSTB bypasses the low-pass while reset is low; the system bench releases reset at
       100 us.
     - system (power-up from 0 V), retrim
     - met at every corner (system at tt for the function row)
   * - R8
     - The loop gain was taken as A kappa, and the loop could not be broken.
     - high
     - FB port; the shunt stack sets A, about 3.4 at 10 uA where the poles meet; the loop bench
       sweeps ten currents a decade and prints the least margin of every loop.
     - loop (pm_min_deg), fault front_end_shunt
     - margin met at every corner; A above 4.7 at low current, where the poles lie apart
   * - R9
     - At code 16 OUT may already be in the window; CLK AND NOT DONE can glitch.
     - medium
     - Cycles count to the last entry into the window with DONE required; the kit's dlclkp
       gates the comparator clock.
     - trim, trim_loop (case starting inside the window)
     - met at every corner and with 10 samples
   * - R10
     - The CI time was undercounted.
     - low
     - Benches keep samples to what the rows need; each bench's time is printed by CI.
     - .ci/run (bench times)
     - recorded per run
   * - R11
     - A VR capacitor slip would move no model figure.
     - medium
     - The model is to take VR's corner from the VR generator's own block run.
     - model bench
     - not built yet (pending)
   * - R12
     - The bandwidth must be the upper -3 dB point against the 1 kHz gain.
     - low
     - The bandwidth bench measures the last falling crossing of the 1 kHz gain less 3 dB.
     - bandwidth
     - met at every corner (66 to 90 kHz)

2. Second review
================

The two cases below were read from the plan and the specification.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 17 15

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Bench or run
     - State
   * - N1
     - A reset of 2 us after a step from 10 nA to 1 uA trims against a VR that has not
       settled, and OUT then drifts far outside the window.
     - high
     - RST_N must stay low for at least 100 us after VDD, IBIAS, REF and the light are steady
       (pin table). The VR low-pass is bypassed while reset is low.
     - retrim (retrim_level, retrim_cycles rows of the project)
     - met at every corner
   * - N2
     - The replica has no DAC current, so the servo centres the main stage at code 0 and the
       trim can only raise OUT.
     - high
     - Always-on DAC unit cells feed the replica output in proportion to its scale (32 cells
       for the replica adaptive stage at twice the main width, twice the main code-16
       current), so the servo centres the main stage at mid-code.
     - levels (untrimmed_v near 0.9 V at code 16, low_v and high_v on either side)
     - met at every corner with 10 samples (dac_covers rows)

3. Open architecture cases
==========================

The schematic runs found two cases that the plan did not cover.

- The conditioning stage's degeneration hangs from VDD while FE is referenced to VSS. Between
  ss_cold and ff_hot the drop that the triode device must take moves by about 0.3 V either way,
  which no single triode device absorbs with a low incremental resistance: at ss_cold the VDG
  servo reaches 0 V and loses regulation, and at ff_hot the device saturates and the chain gain
  collapses. A fix needs a change of the stage's reference and another review.
- Noise that enters the replica chain reaches the main chain through PL, VDG and the bias rails
  at full bandwidth, and a short-channel adaptive load adds its own flicker noise. The load is
  now long (L=8) with a 520 kOhm shunt resistor setting R_out, the bias diodes are stacks of
  L=4 segments, and the replica's later stages run at full or double scale. The noise bench
  prints the replica's and the VR path's shares.
