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
     - conditioning gain within 0.6 dB of tt everywhere; the amplitude rows are open at
       ff_hot and at 10 nA through the adaptive stage (section 5)
   * - R3
     - The headroom budget guarded the FE load, not the conditioning input.
     - high
     - The conditioning input keeps V_SG - abs(V_tp) of at least -50 mV at 10 uA, 1.62 V, ss,
       0 C; FE(1 uA) at most 0.8 V there; Mfb body tied to its source; M1 in weak inversion.
     - headroom (cond_margin_mv)
     - superseded: the input now runs in weak inversion by design (margin -104 to -122 mV); the
       input current at 10 uA keeps 63 to 69 % of its trim value against the 40 % budget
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
     - rows met at every corner (0.17 to 0.23 %), VR path under 1.1 % of the noise power; the
       10 Hz density is 6.5 to 6.8 times the 1 kHz value against the budget of 3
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
     - system (power-up from 0 V), trim (re-trim after a light step)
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
     - trim (retrim_level, retrim_cycles rows of the project)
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
3. Review of the revised plan
============================

The plan was revised after the first cut and reviewed again by hand calculation and
single-device runs. The table below lists that review's five findings.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 17 15

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Bench or run
     - State
   * - S1
     - A level shift before the conditioning input starves at ff, 70 C, 10 nA, where FE is
       0.375 V, and cannot drop enough at ss, 0 C.
     - high
     - No level shift: a wide weak-inversion lvt input, and a drop d0 of 0.14 V sized from FE's
       rise to 10 uA.
     - rail (vdd_vc, deg_vsd_vdsat at four currents), headroom, amplitude_10n
     - rail budgets met at the three corners: VDD - VC at least 190 mV at ss_cold, V_SD at most
       0.31 of V_dsat. amplitude_10n open (adaptive stage, section 5)
   * - S2
     - No single VR share k in 0.6 to 0.8 held the 350 mV excursion at every corner, because
       the conditioning gain moved k by 0.91 to 1.12 times.
     - high
     - k between 0.75 and 0.8 with the chain's gain held by the resistance loops.
     - vr_pole (k at three currents), levels (excursions)
     - open: the conditioning gain now holds within 0.6 dB, but k reads 0.21 to 0.93 and the
       10 nA excursion 423 mV at ff_hot (project rows vr_share_*)
   * - S3
     - Both gain-setting ratios were poly over MOS; the chain moved 3.7 dB at ff_hot.
     - high
     - VDG from a loop that holds a replica triode device at a res_high_po resistor's
       resistance; design current from a voltage over poly.
     - chain_gain at three corners and eight crossings
     - conditioning stage met: within 0.6 dB of tt at every corner and crossing. The adaptive
       stage is still poly over MOS and loses 3.6 dB at ff_hot (section 5)
   * - S4
     - A low-pass inside the rail servo's loop does not band-limit the rail.
     - high
     - The servo closes on a replica-only follower; the main rail follower's gate takes the
       servo's output through a pseudo-resistor low-pass on 24 pF, bypassed in reset.
     - rail (rail and VDG noise referred to FE)
     - met: 2.9 to 3.8 uV rms against 5 uV
   * - S5
     - The VR capacitor's kT/C filled the rest of the noise budget at an 11 to 20 Hz pole.
     - medium
     - Pole 1 to 5 Hz at every corner and current on 24 pF, a pass element that stays linear.
     - vr_pole (project rows vr_pole_* at 1 to 5 Hz), noise (VR path's share), vr_step
     - met: 1.25 to 4.2 Hz, VR path under 1.1 % of the noise power

4. Cases found in the first cut
===============================

The first cut's runs showed the cases below; each changed the plan.

.. list-table::
   :header-rows: 1
   :widths: 35 30 20 15

   * - Case found
     - Change
     - Bench or run
     - State
   * - The conditioning stage hung from VDD; the chain gain fell 5 to 22 dB at the corners.
     - Rail VC from the replica through followers, VDG from a resistance loop, weak-inversion
       input.
     - chain_gain, rail, crossings
     - conditioning gain within 0.6 dB everywhere; chain gain still low at ff_hot through the
       adaptive stage
   * - 1.98 V cost 5 dB and 70 C cost 4 dB of chain gain at tt.
     - Gain budgets at fixed temperature and over temperature.
     - chain_gain at the crossings
     - conditioning stage met; adaptive stage -1.7 dB at tt_hot and -3.75 dB at ff_hot_lv
   * - The adaptive load left saturation at 1.62 V and 10 nA.
     - Load saturation and triode budgets at every current.
     - adaptive_stage (project rows stage_load_margin_*, stage_triode_*)
     - load margin met (at least 164 mV); triode ratio 0.51 at ss_cold, 10 nA (budget 0.5)
   * - tau_OUT of 0.85 to 1.08 us made each decision 10 to 30 mV low.
     - R_out by a 210 kOhm res_high_po; the logic bench models OUT with a 0.45 us time
       constant and a 12 mV offset of either sign.
     - adaptive_stage (stage_tau_*), logic
     - met: tau_OUT 0.29 to 0.39 us, LSB 18.1 to 18.5 mV
   * - Kickback on REF moved the PL servo; the trim depended on CLK running in reset.
     - The comparator's clock is gated off in reset; REF reaches the PL servo through
       200 kOhm and 5 pF.
     - trim (project rows trim_clock_start, trim_clock_start_mismatch)
     - see the README's results table
   * - The replica front end's narrow fingers put the replica 11 to 25 mV off, and its
       photocurrent 26 % low at ss_cold.
     - Finger count scaled; IREF from 32 segments of the reference's device.
     - rail (fe_replica_err_mv, iref_err_pct)
     - met: -0.4 mV and -1.1 % at every corner
   * - The replica's V_R generator carried a capacitor that its bypass shorted.
     - The replica uses the transfer unit alone.
     - netlist
     - done
   * - Supply ripple and light steps had no budget.
     - Ripple at OUT at least 30 dB down; OUT back within 350 mV within 200 ms.
     - adaptive_stage (supply_ripple_*), vr_step
     - light steps met; ripple open: -7 to -25 dB, from the ripple on CO times the stage gain
   * - The supply reached 158 uA with the noise work.
     - 150 uA budget.
     - power
     - 296 uW at tt (164 uA): the power row is met, the 150 uA budget is not

5. Open architecture cases
==========================

- The adaptive stage's current followed CO's level against its input device's threshold (9.8 uA
  at ff_hot against 18 uA at tt). Now settled by the PF and VF loops of section 7; the same
  change left the stage's Gm above the 75 to 125 uS budget and k, as the vr_step bench measures
  it, outside 0.75 to 0.8 (both in ``signoff/pending``).
- Supply ripple reaches OUT through the adaptive load's output resistance and through CO. Open.

6. Review of this revision as built
===================================

The changes of this revision against the revised plan were read, with the requirements, by a
reviewer who had no part in them: the conditioning degeneration built as a triode device in
series with poly, the low-pass from PL's servo to the main load outside the loop, REF's RC to the
PL servo, the VF bias, R_out to VSS, the V_R low-pass's complementary pass devices, and the
comparator clock gated in reset. The reviewer worked operating points with the bypass switches
forced off and gmin lowered to 1e-15, and the trim bench at ss_cold and ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 17 15

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Bench or run
     - State
   * - V1
     - The held node PL carried the n-wells of its bypass switch and pseudo-resistor. OUT moves
       about 18 V per volt of PL, and 10 fA off PL moved OUT from 0.883 to 0.935 V at ff_hot;
       an estimated 60 fA of well leakage at 70 C droops PL by about 2 mV/s, so OUT would leave
       the trim window about a second after the trim.
     - high
     - Every well of the PL, GM, VDG and PBF filters and their switches now sits on the driven
       side (PLR, GR, VDGR, PB).
     - an operating point with the bypass off and a well leakage source on each held node, and a
       transient of seconds at 70 C
     - fixed in the netlist; no committed bench holds the nodes for seconds yet (pending row
       hold_leakage)
   * - V2
     - GM had the same exposure, 6 V of OUT per volt of GM: 50 fA moved OUT by +83 or -66 mV at
       ff_hot, by the sign of the net leakage.
     - medium
     - As V1.
     - as V1
     - fixed in the netlist; not yet measured (hold_leakage)

Held up under the cases tried: the trim with the comparator gated in reset (code 16 both ways, shift
0 at ss_cold and ff_hot, no runt pulse from the clock gate at a release within a cycle); PL's held
value at release (switch charge under 1.5 mV at OUT); the bypass switches' drive at ss_cold; the
light-step path, which the PL filter does not enter; supply ripple on PL. Not reached by the
review: whether the series triode and poly degeneration keeps the gain control the plan wanted, the
V_R low-pass's leakage, the PL servo's stability with REF's RC, start-up at ff_hot_lv, and the
rail, levels, noise, system and power benches.

7. Review of the adaptive stage's current and degeneration loops
================================================================

The PF and VF loops, the series degeneration device, the stage at 36 uA with 230 kOhm of R_out and
the half-scale replica were read, with the requirements, by a reviewer who had no part in them.
The reviewer ran the project's benches at tt, ss_cold and ff_hot and at the crossings, and
scratch decks with Tian probes at the three new servos' outputs and steps on REF and on the
replica's photocurrent, on the revision before the finger-level netlist and the start-up
repairs. The table lists each failing case and its state after the repairs.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 17 15

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Bench or run
     - State
   * - F1
     - Power-up from 0 V: the trim ended at 1.466 V at ss_cold and 0.359 V at ss_hot_lv; at
       release the main VF stood 0.18 to 0.53 V and PF up to 0.4 V from their final values.
     - high
     - Transmission-gate bypasses for PL, PF and VF; VF servo of three units; VDG servo of two;
       10 pF on the main PF and VF and on VFR (doc/failures.md 32 and 34).
     - system bench at tt, ss_cold and ff_hot
     - fixed: function met at the three corners; VF 5 mV from its final value at release (tt)
   * - F2
     - The VF loop does not regulate at 70 C: loop gain 0.08 at ff_hot and ff_hot_lv, 0.15 at
       tt_hot, VF 63 to 123 mV below VDD.
     - medium
     - Three attempts (doc/failures.md 33 and 35) traded it for the 10 nA level or for the
       gain's spread over the corners. The loop bench now breaks the VF loop and reads a loop
       with no crossover as 0 degrees (doc/failures.md 38).
     - loop bench (gain_vf, pm_vf_deg); adaptive_stage bench
     - open (``vf_loop_range``; ``loop_stability`` at ff_hot)
   * - F3
     - Untrimmed level spread with mismatch doubled at tt (sigma 142 mV); dac_covers_high missed
       in one sample (0.853 V at code 31).
     - medium
     - OUT's sensitivity to V_R and to CO doubled with the stage's gain.
     - levels bench, tt, 10 samples
     - dac_covers rows met in the signoff run after the finger-level netlist (10 samples at each
       corner); the spread itself is not reduced
   * - F4
     - stage_gm above 125 uS at 100 nA to 10 uA; stage_triode_10n 0.57 at ff_hot.
     - low
     - The gain needed for 8 mV at 10 nA and ss_cold; three attempts (doc/failures.md 35).
     - adaptive_stage bench
     - open, in ``signoff/pending``
   * - F5
     - Supply ripple worse at ss_cold (-6.5 to -10 dB against -7 to -21 dB before).
     - low
     - Split by path; the rail sources on a diode of their own and the follower's source
       cascoded (doc/failures.md 40).
     - adaptive_stage bench
     - open, in ``signoff/pending`` (ss_cold -14 to -19 dB at 10 nA to 1 uA)
   * - F6
     - Power 332 uW against 340 uW: the conditioning followers ran at 9.2 uA.
     - medium
     - Follower of four fingers, 4.6 uA (doc/failures.md 34).
     - power bench, tt
     - fixed: 317 uW
   * - F7
     - Operating-point comments on the follower, PF and VF contradicted the .op.
     - low
     - Rewritten from the .op at tt, ss_cold and ff_hot.
     - adaptive_stage bench with an .op probe
     - fixed

Held up under the cases tried: stability of the PL, PF and VF loops where they regulate (phase
margins 54.9 to 72, 85 to 112 and 84 to 97 degrees), steps that settle without ringing on
OUTR and VFR, saturation of the load, the input, the follower and the sense diode at the
corners and crossings, the noise rows, the levels at the corners without mismatch, and the
amplitudes at ff_hot_lv and ss_hot_lv. Not run by the review: contrast at the three corners,
the system bench at the crossings, levels with mismatch away from tt, and the extracted core.

8. Review of the rail, cascode, conditioning and R_out changes
==============================================================

The VC rail's sources on a diode of their own, the cascode of the conditioning follower's
source, the conditioning stage's rail target of 80 mV with a twelve-finger input, R_out at
214 kOhm with a DAC unit of eight devices, the V_R low-pass's NMOS bias at W=0.55 and the load's
drain wiring in the drawn core were read, with the requirements, by a reviewer who had no part in
them, at the revision with a 70 kOhm conditioning load. The reviewer ran the headroom bench at
the three corners and four crossings with operating-point and 1 kHz supply probes of the new
devices, and the loop, adaptive_stage, rail, trim_dac, vr_pole and system benches at the corners
or crossings named below. Not run by the review: levels with mismatch, noise, contrast, hold, the
other trim benches, and DRC and LVS of the new layout (signoff/adaptive_core.toml passed in its
own runs).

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
     - The function row at ff_hot read 16.03 mV (limit 16) with the 80 mV target, the
       twelve-finger input and the 70 kOhm load; 15.22 mV with that change undone.
     - high
     - The conditioning load at 67 kOhm (doc/failures.md 45).
     - system bench, ff_hot
     - fixed; the whole signoff run's figure is in the README's results table
   * - R2
     - The larger d0 costs the rail's headroom and supply rejection: VDD - VC 160 mV at
       ss_cold_lowrc, the rail source's g_ds 3.3 to 4.0 uS there, CO's ripple about 3 dB worse.
     - medium
     - The conditioning gain budget at 10 uA and the headroom budget meet at this d0 and cannot
       both hold with margin (doc/failures.md 45).
     - headroom and rail benches, ss_cold and ss_cold_lowrc
     - open: with the 67 kOhm load VDD - VC is 150.4 mV at ss_cold_lowrc and 10 uA (budget
       150), and ``budget_conditioning_gain`` stays in ``signoff/pending``
   * - R3
     - R_out 196.8 kOhm at ff_hot_highrc and 10 nA (limit 200), LSB 15.9 mV at ss_cold_lowrc
       (budget 15 to 25).
     - low
     - Placed so by doc/failures.md 36; the margins are small.
     - adaptive_stage and levels benches at the two crossings
     - met (crossings run 6d25629: 198.5 kOhm, 15.78 mV)
   * - R4
     - The cascode XMFC carries the low supply's squeeze at ff_hot_lv: 0.20 V of V_SD against
       0.107 V of V_dsat at 10 nA; its comment claimed the margin tracked for both devices.
     - low
     - Both stay saturated and CO's ripple there is -44.6 dB; the comment now states where
       the squeeze lands.
     - headroom bench with an .op probe, ff_hot_lv
     - fixed (comment)
   * - R5
     - ``adaptive_core_wiring`` in ``signoff/pending`` still cited 15 fF; the extraction
       gives 2.47 fF.
     - low
     - Entry removed (doc/failures.md 37).
     - extraction of the drawn core
     - fixed
   * - R6
     - Operating-point comments (d0, the rail target, X, the follower's and its source's
       currents, the cascode bias, VC's headroom, the rail source's g_ds, R_out, the DAC's
       R_out range) disagreed with the .op.
     - low
     - Rewritten from the .op at tt, ss_cold and ff_hot of the revision with the 67 kOhm load.
     - headroom bench with an .op probe
     - fixed

Held up under the cases tried: the rail sources saturated at every corner and crossing probed
(at least 160 mV of V_SD against 90 mV of V_dsat), the rail and VDG noise at 1.0 to 1.24 uV rms
(budget 5), the rail loop's margin at 84 to 88 degrees, the PF loop's margin with the cascode at
82.8 / 69.1 / 86.0 degrees at tt / ss_cold / ff_hot, power-up and trim at the three corners, the
input's current at 10 uA at 0.67 to 0.73 of its trim value (budget 0.4), the V_R pole at
ss_hot_lv (1.15 Hz) and ff_hot_highrc (3.47 Hz), and the OUT to PL coupling of the drawn core
(2.47 fF). The rail sources' mismatch was estimated from their area, not simulated.

9. Third review: the plan after the corners
===========================================

The plan's third review (temperature law, servo range, low light when hot, amplitude window) and
its second reading after a scratch study found the cases below before any design work; the plan
was fixed then. Each row's state is what the runs of this revision show: the crossings run of
983d60f (``make crossings``, doc/crossings.md, the adaptive core as its extracted netlist, the
other blocks as schematics), with the contrast bench at ss_cold_lowrc and ff_hot_highrc in it,
and the whole signoff run of 983d60f at tt, ss_cold and ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 17 15

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Bench or run
     - State
   * - T1
     - A 1/T gain from the conditioning stage breaks its own headroom: with x = d0/(n U_T)
       at 0.3 the conditioning gain falls 18 dB at 10 uA.
     - high
     - The law carried by the adaptive stage's degeneration: the VF loop's target is a
       Delta V_GS at a density ratio of 10 in weak inversion less a fixed poly drop
       (analog/ptat.spice); the conditioning stage keeps its poly ratio.
     - crossings tt_cold and tt_hot, amplitude estimate against tt
     - open: +0.11 / -0.20 / -0.36 / -0.40 dB at tt_cold and -0.04 / +0.09 / +0.40 /
       +0.56 dB at tt_hot (10 nA to 10 uA, budget +/-0.3): met at 10 nA and 100 nA; three
       attempts in doc/failures.md 58, ``budget_temperature_law`` in ``signoff/pending``
   * - T2
     - A handle on the V_R transfer unit's segment current tilts the light profile (10 nA
       gain and level move twice as far as at 1 uA).
     - high
     - VF stays the handle: 50 VR-gated fingers, the VF servo's mirrors four times longer
       (lm=4), the PTAT target; no handle on the segment current.
     - loop bench at the three corners and eight crossings
     - met: every servo's output 374 to 649 mV from either rail, the bias servos' DC loop
       gain at least 12.3, margins at least 49.8 degrees, normal and reset; k at both
       ends of VF's range in doc/crossings.md section 12; loop_stability met at the three
       corners (54.8 / 49.8 / 54.8 degrees, run a619d51)
   * - T3
     - The amplitude budgets used the whole window: a perfect law with the tt amplitude at
       the profile's low edge gives 7.7 mV at ss_cold_lowrc, 10 uA.
     - high
     - R_out at 1.62 V mended (input cascode, load at 8/8), the crossings judged on the
       amplitude estimate within 8.5 to 15 mV, the contrast bench at the two crossings
       nearest the limits.
     - make crossings (amplitude estimate), contrast at ss_cold_lowrc and ff_hot_highrc
     - open: estimates 8.69 to 17.40 mV; above 15 mV at ff_hot_highrc (100 nA to 10 uA)
       and tt_hot (1 uA); the contrast bench agrees with the estimate to 0.64 %;
       ``crossing_amplitude`` in ``signoff/pending``
   * - T4
     - Section 4 contradicted the law: +/-1.5 dB of chain gain at every corner and crossing
       left 0.34 dB for process, supply and passives at 70 C.
     - medium
     - The chain gain budgeted at +/-1 dB at fixed temperature; corners and crossings
       judged on the amplitude.
     - make crossings
     - open: against tt_cold's or tt_hot's chain gain, ss_cold_lowrc -1.52 to -1.89 dB and
       ff_hot_highrc +1.14 to +1.58 dB; ``crossing_chain_gain`` in ``signoff/pending``
   * - U1
     - A fixed higher V_R floor halves the V_R path's cancellation (OUT 0.5 V low at 10 nA
       and 0.37 V high at 10 uA at tt_cold).
     - high
     - A lift of the V_R transfer unit's offset that follows temperature, from the PTAT
       cell, near zero at 0 C.
     - adaptive_stage (triode_ratio_10n), levels
     - not built: the lift is not in this revision; triode_ratio_10n reads 0.536 at
       ff_hot_lv and at ff_hot and 0.496 at tt_hot (at most 0.5);
       ``stage_triode_10n`` and ``vr_lift`` in ``signoff/pending``
   * - U2
     - Keeping the cancellation with a higher floor runs VR out of headroom (1.35 to 1.49 V
       at ss_cold_lowrc, 10 uA, against 1.29 V).
     - medium
     - As U1; VR at 10 uA at most 1.25 V at 1.62 V.
     - adaptive_stage (vr_10u_v)
     - met without the lift: 1.122 V at ss_cold_lowrc, 1.085 V at ss_cold; to be run again
       with the lift
   * - U3
     - A Delta V_GS target with a current fixed in amps loses the poly tracking: about
       19.2 mV at ff_hot_highrc, 1 uA, and 7.9 mV at ss_cold_lowrc, 10 uA.
     - high
     - The stage's current from REF over res_high_po (the ptat block's I_P sets the PF
       loop's sense current) and the target's diode current from the same source.
     - contrast at ff_hot_highrc and ss_cold_lowrc
     - built; open at ff_hot_highrc: 12.32 / 15.52 / 17.36 / 15.80 mV there (limit 16 at
       1 uA) and 8.64 / 10.82 / 11.59 / 9.85 mV at ss_cold_lowrc (contrast bench)
   * - U4
     - Mending R_out at 1.62 V pushes it over 200 kOhm hot with high resistors (about 230
       kOhm, tau_OUT about 0.50 us).
     - medium
     - R_out's resistor cut, to 174 kOhm (185 kOhm read 203.6 kOhm with the cascode,
       doc/failures.md 54).
     - adaptive_stage at the corners and crossings
     - met after the cut to 174 kOhm (section 10, W1): at ff_hot_highrc R_out at most
       192.7 kOhm and tau_OUT 0.424 to 0.443 us (adaptive_stage bench at 983d60f; 178 kOhm
       had given 0.452 us at 10 uA)

10. Review of the cascoded stage, the PTAT target and the REF-over-poly current
==============================================================================

The input cascode with its body on its source, R_out's resistor at 178 kOhm, the load at 8/8
with the PF loop's sense diode, the ptat block (REF over res_high_po as the stage's current and
the VF target diode's, and a Delta V_GS less a fixed poly drop as the VF target), the VF servo at
four times the length on 12.8 pF, 50 VR-gated fingers and the redrawn core were read, with the
requirements and section 13 of the plan, by a reviewer who had no part in them, at revision
92bd7bc. The reviewer ran ptat, loop, adaptive_stage and chain_gain at tt, ss_cold, ff_hot and six
crossings; headroom at five cases, vr_pole at two, chain_reference at three, power at tt, levels
at tt with 10 mismatch samples (and on 6c77e48 with the same seeds) and nominal elsewhere,
contrast once at ff_hot, the layout script, and scratch decks (loop breaks of the ptat block's
servo, a supply sweep of the PF sense sink). Not run by the review: DRC, LVS and the core's
sign-off, noise, bandwidth, trim and system, the crossings ss_cold_hv and ff_cold_hv, contrast at
ff_hot_highrc, and layout effects beyond the straps' resistance. The adaptive core was the
extracted netlist in every run that uses it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 17 15

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Bench or run
     - State
   * - W1
     - amplitude_1u 16.03 mV at ff_hot (limit 16; 15.43 mV at run 09ee99b), function 16.14 mV.
     - high
     - R_out's resistor at 174 kOhm (-0.2 dB at every current; ss_cold at 10 nA has 0.6 mV
       above its limit).
     - contrast at ff_hot and ss_cold
     - fixed: 11.23 / 13.95 / 15.64 / 14.39 mV at ff_hot and 8.61 mV at 10 nA at ss_cold
       (contrast bench at 983d60f); the whole run's figures are in the README
   * - W2
     - The amplitude estimate at ff_hot_highrc 12.64 / 15.94 / 17.84 / 16.18 mV; over the
       nine cases 1 uA spans 11.97 to 17.84 mV (3.5 dB against the 4.9 dB window).
     - high
     - Each current's tt amplitude set from its measured spread; the resistor tracking
       still leaves +0.7 dB of stage gain from ff_hot to ff_hot_highrc.
     - make crossings, contrast at ff_hot_highrc
     - open: ``crossing_amplitude`` in ``signoff/pending`` (T3)
   * - W3
     - The temperature law at 1 uA and 10 uA: ST is -7.5 / +12.4 % at 0 / 70 C against
       PTAT's -9.0 / +14.3 %, flatter where the plan needs it steeper; XMA's gm/ID is 20.6
       hot against a peak of 23.6; the fixed part rises with the poly's coefficient.
     - medium
     - A pair deeper in weak inversion and a subtracted part that is flat or falls with
       temperature; ST to rise 20 to 25 % from 27 to 70 C.
     - ptat and chain_gain at tt, tt_cold, tt_hot
     - open: doc/failures.md 58, ``budget_temperature_law`` (T1)
   * - W4
     - stage_rds_load missed at tt 8.70, ss_cold 4.63, ss_cold_lowrc 5.88 and at four more
       cases, always at 10 uA, where OUT is 1.24 V and the load keeps 0.38 V of V_SD at
       1.62 V; the 8/8 finger lowered V_dsat, not r_ds.
     - medium
     - OUT at 10 uA nearer 0.9 V (k at 10 uA 0.31 to 0.58 against 0.75 to 0.8), or a
       cascoded load.
     - adaptive_stage at nine cases
     - open: doc/failures.md 55, ``stage_rds_load`` in ``signoff/pending``
   * - W5
     - The 10 uA level after trim 370.8 mV from 0.9 V at tt_cold (the plan's 350; 333.7 at
       ss_cold); the low ST when cold raises it.
     - medium
     - As V3 and V4.
     - levels at tt_cold, nominal
     - open: ``crossing_rows`` in ``signoff/pending``
   * - W6
     - Mismatch at tt with the same 10 seeds as 6c77e48: the untrimmed OUT's sigma from 79.7
       to 93.8 mV; dac_covers_high's margin from 177 to 57 mV; unclipped_10u_mismatch from
       349.5 to 411.5 mV.
     - medium
     - A per-device mismatch sensitivity of the new copies (ptat sinks, XNVT, the cascode),
       then code 16 re-centred.
     - levels at tt, 10 samples
     - open: the rows are met (dac_covers_high 0.999 V at its worst sample, limit 0.95);
       ``mismatch_margin`` in ``signoff/pending``
   * - W7
     - The stage's current follows VDD: from ff_hot_lv to ff_hot the input's current rises
       8.5 % and the 10 nA estimate 1.8 dB; the PF sense sink XNSD (L=2, weak inversion,
       V_DS = VDD - V_SG) moves 5.7 to 7.5 % over the supply range, XMA 1.1 %.
     - medium
     - Cascode XNSD, or hold its V_DS at XMA's.
     - adaptive_stage and chain_gain at ff_hot and ff_hot_lv; scratch supply sweep
     - open: a cascoded XNSD met the rows at 1.98 V, 70 C but lost light_step_up,
       amplitude_10n or supply_ripple_10n (doc/failures.md 63); ``sense_supply``
   * - W8
     - stage_triode_10n 0.536 at ff_hot and ff_hot_lv (0.565 before); the lift of U1 is not
       built.
     - medium
     - Build the U1 lift.
     - adaptive_stage at ff_hot, ff_hot_lv
     - open: ``stage_triode_10n``, ``vr_lift`` in ``signoff/pending``
   * - W9
     - The ptat block's servo Xsvp has its tail out of saturation (V_DS 28 / 53 / 93 mV
       against V_dsat 130 to 154 mV at ss_cold / tt / ff_hot, 0.18 to 0.44 of its current);
       I_P 0.85 % low at ss_cold; no row holds this loop.
     - low
     - A higher input level or a PMOS-input servo; its loop in the loop bench.
     - scratch loop breaks: 84 to 86 degrees, DC gain 79 to 100
     - open: the comment in analog/ptat.spice states it; ``ptat_servo`` in
       ``signoff/pending``
   * - W10
     - Comments disagreeing with the .op: the load's finger and V_dsat, XMF's VF and currents,
       VF's range, XMS's figures, the ptat servo's crossing, the "DP source".
     - low
     - Retaken from the .op at tt of the adaptive_stage bench and the review's figures.
     - adaptive_stage at tt
     - fixed
   * - W11
     - The ptat bench's sense diode at W=12 (the circuit's is 24) and its I_P divided by the
       nominal 450 kOhm (0.99 uA at every resistor corner); the adaptive_stage bench's header
       at 28 x 4 um and 36 fingers; the README's core size stale.
     - low
     - The bench reads I_P from XNP's drain current and has the circuit's diode; the texts
       mended.
     - ptat bench
     - fixed

Held up under the cases tried: every loop at the nine cases (least margin 50.5 to 56.3 degrees,
servo DC gain at least 12.3, every servo output at least 374 mV from a rail); the ptat block's
start-up from 0 V (ST within 1 mV in 12.7 to 19.7 us, no zero-current state while REF and IBIAS
are up); saturation at 1.62 V (input margin at least 49.6 mV, cascode at least 283 mV,
stage_rds_input at least 29.4); R_out and tau_OUT within their limits; VR at 10 uA at 1.62 V at
most 1.122 V; the V_R poles (1.77 Hz at ss_cold, 4.15 Hz at ff_hot); the stage current's
tracking of the sheet resistance (about 1.28 to 1.29); the replica's CO error (at most 1.7 mV);
power at tt (334.5 uW against 340, 5.5 uW of margin); the straps (2.6 to 5.9 Ohm).
