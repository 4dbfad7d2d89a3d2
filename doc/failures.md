# Design failures

Each entry is a failure met in simulation, its cause and its fix. Runs are schematic-level
ngspice runs through `signoff sim` unless stated otherwise.

## 1. Front-end load to VDD gave too much loop gain

A resistor or a diode from FE to VDD, across the current-source load, gave a loop gain A of
30 or more, and it weakened as light raised FE (A = (I R + VDD - FE) / (n U_T)).
Fix: a shunt stack of two diode-connected devices from FE to VSS that copies M1 and Mfb, so its
conductance grows as the square root of the photocurrent and A falls to about 3.4 at 10 uA.

## 2. FE too high at ss_cold

The first sizing (M1 W=100 um, Mfb W=200 um) gave FE(1 uA) = 0.826 V at ss_cold, above the
0.8 V that the conditioning input needs at 10 uA.
Fix: M1 W=160 um and Mfb W=400 um (FE about 40 mV lower). That cut the shunt's current and the
margin at 10 uA fell to 40 degrees, so the shunt was doubled, giving 53 degrees.

## 3. Loop bench read the replica's margin as 12 degrees

The main loop's injection source stayed at ac 1 and reached the replica through PB, NB and VDG.
Fix: every probe returns to ac 0 after its own loop; the replica reads 86 degrees.

## 4. Tian's probe formula divided by zero

The formula divided by the probe current, which is zero when the loaded side is a gate.
Fix: rewritten without the division, and checked against an analytic two-pole loop (59.3 degrees
from both).

## 5. Kit model bins that stop ngspice

The conditioning bleeder (nfet_01v8, L=4, fingers of 0.5 to 2 um) gave "Fatal: Pclm not positive"
at scale 0.25; pfet_01v8_lvt at L=2 with 0.5 or 0.8 um fingers and nfet_01v8_lvt at L=4 with
0.8 um or wider than 1.1 um fingers gave "u0/Vsat/Delta not positive".
Fix: 3 um bleeder fingers, 0.6 and 0.9 um PMOS fingers and 0.7 um NMOS fingers, with each
device's bin run at both scales and all three corners.

## 6. Replica and main stage apart by 35 mV

Scaling the replica by width alone left main and replica 20 mV apart at the conditioning output
and 35 mV apart at VR (narrow-width effects and the poly resistors' end resistance), which put the
untrimmed OUT at 0.12 V.
Fix: every scaled device keeps its finger width and scales nf, and the resistor lengths take out
the kit's 0.96 kOhm of end resistance.

## 7. PL servo oscillated

The replica adaptive stage's gain of about 40 put the PL loop's crossing above the replica output
pole. Fix: a 0.5 pF MIM Miller capacitor from PL to the replica output.

## 8. Conditioning stage fails at ss_cold and ff_hot

The degeneration drop hangs from VDD while FE is referenced to VSS, so the triode device must take
up the supply and threshold spread, about 0.3 V either way. At ss_cold the VDG servo reaches 0 V
and loses regulation; at ff_hot the device leaves triode and the chain gain collapses (amplitude
1.4 to 4.6 mV).
Fix: the stage hangs from a servoed rail VC with its degeneration's gate from a resistance loop (entries 18 and 19).

## 9. Double clock edges in the trim logic

The adc_bridge band between 0.7 and 0.9 V read as unknown, and Icarus counted 0 to x and x to 1 as
two rising edges, so DONE came after 7 cycles.
Fix: one 0.8 V threshold.

## 10. Comparator offset and kickback

A fast tail (W=2 L=0.15) and small latch devices gave an offset sigma of 11 mV; the input pair's
channel forming at each decision kicked 8.9 mV onto OUT; unequal loads on the two inputs (2 pF and
0.2 pF) gave a systematic offset of -12.7 mV.
Fix: a slow tail (W=1 L=1) and L=1 latch devices (sigma 2.2 mV); dummy channels on each input
driven from CLK and the inverted pair drain (0.6 mV settled); the benches give REF 1 pF.

## 11. Comparator and DAC leakage at ff_hot

L=0.15 pfet_01v8 pull-ups leaked 83 nA with the clock stopped, and pfet_01v8_lvt DAC switches let
1.67 uA through at code 0.
Fix: L=0.5 pull-ups and an hvt inverter pull-up (0.3 nA); pfet_01v8 L=0.5 switches (36 pA).

## 12. DAC unit current spread over corners

A W=0.42 um unit source and the W=4 um bias diode sit in different model bins, so the unit gave
99 to 153 nA across corners.
Fix: nine W=4 L=4 devices in series: 102 to 106 nA.

## 13. d_cosim does not restart after a circuit reset

A trim bench that ran a second transient after `alterparam` and `reset` got no events from Icarus
in the second run, so DONE never rose.
Fix: each trim case is one transient of its own (trim, retrim).

## 14. Control-section state lost across operating points

The DC trim search in the levels and contrast benches kept its code in vectors, which each new op
plot hides, so the code and the supply were lost after the first op.
Fix: the search keeps its state in control-section variables.

## 15. Noise far above its limit

At tt the input-referred noise was 1.48 % of the DC current at 10 nA and 1.34 % at 10 uA (limit
0.3 %). The largest contributions were the adaptive stage's short PMOS load (W=6 L=0.35), both in
the main stage and in the replica, whose noise the PL servo copied onto the main load's gate,
then the bias diodes. Attempts, each run at tt with the noise bench:

| attempt | change | noise at 10 nA / 10 uA |
|---|---|---|
| 1 | main PL isolated from the servo by a large RC (bench experiment) | 1.30 % / not run |
| 2 | bias diodes of 25 times the area at L=20 (bench experiment) | 1.54 % / not run |
| 3 | load W=32 L=4 with a 520 kOhm resistor from OUT to VDD | 0.75 % / 0.61 % |
| 4 | bias diodes as five L=4 segments, larger VR devices, replica conditioning and adaptive stage at full scale | 0.42 % / 0.36 % |
| 5 | load L=8, degeneration L=16, replica conditioning and adaptive stage at twice the main width, eight-segment bias stacks | 0.285 % / 0.253 % |

Attempt 1 failed because the servo had cancelled noise common to the replica and the main stage.
Attempt 2 failed because a single L=20 diode shifted NB and PB against the L=4 mirrors it drives
(VDG moved from 0.45 to 0.53 V). Fix: attempt 5; supply power rose from 158 to 285 uW.

## 16. Side effects met while lowering the noise

An L=16 VR diode at the old W/L lowered VR by 10 mV (fix: W from 7.2 to 6.8 um). M1 of the
adaptive stage at L=2 raised R_out and broke the VR tracking, so the excursion at 10 nA rose from
152 to 354 mV (fix: M1 stays at L=1). The long load's own R_out is over 20 MOhm (fix: the
520 kOhm resistor holds R_out near 400 kOhm). The PL servo loop, broken at the servo's input,
had 40 degrees with the long load (fix: Miller capacitor 28 um square, 64 degrees at 1.2 MHz;
the VDG loop has 89 degrees). This loop-break run is not a committed bench.

## 17. Trim decided on an output still settling from the operating point

With 10 mismatch samples at tt, 2 ended below 0.85 V (lowest 0.823 V). The trim bench released
reset 5 us after an operating point in which the trim code is unknown, and OUT was still moving
by about 1 mV/us when the first decisions were taken, so a sample near REF took a wrong first
bit. Fix: the trim bench holds reset low for 100 us, the least reset that the pin table allows;
all 10 samples then end between 0.861 and 0.899 V.

A run with the clock started only 5 cycles before the release, to save simulation time, brought
back the same two low samples (0.823 V). The settling therefore depends on the comparator being
clocked during reset (its clock enable is high until DONE), and the suspected path is the
comparator's kickback onto REF through the bench's 10 kOhm source, which the PL servo also reads.
Fix: the comparator's clock is gated off in reset and REF reaches the PL servo through an RC
(entries 25 and 26).

## 18. Conditioning degeneration as a triode device alone

The studied structure, a W=1 L=2 triode PMOS as the whole degeneration, gave 0.22 of conditioning
gain at 10 nA instead of about 0.36, spread +/-0.95 dB over the corners, and left VDG 44 mV above
VSS at ff_hot. At 10 nA the device takes 0.22 V, so its incremental resistance rose about 1.75
times. Fix: 80 % of the 140 kOhm in res_high_po in series with an eight-finger triode device, which
then takes 28 mV at 1 uA (0.13 of its V_dsat at tt). The gain spread is now 0.1 dB at 10 nA and
VDG keeps at least 350 mV from either rail.

## 19. Rail impedance and rail noise

The first VC follower ran at 4 uA and gave 14.9 kOhm at 1 kHz, over a tenth of the degeneration.
Fix: 10 uA at W/L 144/2, 7.6 kOhm. The rail then put 27.8 uV rms on FE: the bias stacks' noise on
PB reached VC through the rail's current source. Fix: the source takes a filtered PB, and the
follower and source have four times the area; the rail and VDG together now give 2.9 to 3.8 uV.

## 20. Replica photocurrent 9 % low and replica FE 17 mV high

A single W=0.5 sink for IREF read 227 nA at tt, and the replica front end's narrower fingers put
its FE 16.9 mV above the main FE. Fix: IREF from 32 of the reference's W=15.3 L=4 segments in
series, and the front end scaled by finger count: -1.1 % and -0.4 mV at every corner.

## 21. VDG loop broken at the wrong node

Broken at the triode device's drain, the VDG loop read a loop gain of 0.086, because it also
closes through the rail level and the VC loop cancels the drain path at DC. Fix: the loop bench
breaks it at the servo's output, where it reads a gain of 18 and 93 degrees.

## 22. Adaptive stage R_out to VDD passed supply ripple

The 210 kOhm res_high_po from OUT to VDD passed supply ripple at +1 dB. Fix: it returns to VSS.

## 23. Adaptive stage input and degeneration

An lvt input at CO = 0.75 V drew 25 uA at a gm/ID of 13, and the first degeneration left the
source at 0.15 V with a Gm of 36 to 57 uS. Fix: a standard-threshold input at L=2 and L=8
degeneration devices with more fingers. pfet_01v8_lvt at L=40 has no model ('could not find a
valid modelname'); the VR low-pass uses two L=20 devices in series.

## 24. VR pole fell with light at ss_cold

The NMOS pass device's body effect pushed its gate above 1.59 V at 1.62 V supply, and the pole
fell from 2.0 to 0.9 Hz over light. Fix: the pass devices' wells tied to B, in an isolated p-well
for the NMOS; then the diodes widened to centre the pole: 1.25 to 4.2 Hz over the corners.

## 25. Replica noise reached the main output through PL

With the rail loop in place, the noise at 10 nA rose to 0.69 % at tt, 94 % of it from the replica
(two thirds from the rail servo's NMOS mirror). Every source before the replica output is
cancelled by the PL loop within its band, and PL carried that correction to the main load. Fix:
the main stage's PL comes from the servo through a pseudo-resistor low-pass on 24 pF to VDD,
bypassed in reset: 0.19 % at tt, 0.17 to 0.23 % over the corners.

## 26. Trim logic left unknown without a clock in reset

A trim bench with the clock started at release ended at 0.298 V: RST_N was low from time zero, so
the RTL's asynchronous reset saw no falling edge in d_cosim and the code stayed unknown. Fix: the
bench asserts reset on a running chip, as a re-trim does; the power-up bench clocks the last five
cycles of reset. The comparator's clock is now gated off in reset, so the comparator's kickback
starts at release whether or not the clock ran in reset, and the trim bench checks both cases in
one run (the code shift is 0 at the three corners).

## 27. Layout

The first drawing failed the kit's rules: li enclosure of licon (li.5), contact centres off the
5 nm grid (licon.2 and licon.3), diffusion more than 15 um from a tap in Magic (LU.2 and LU.3),
tap implant spacing (psdm.1) and metal1 enclosure of mcon. Fixes: li and metal1 extended past
the end contacts, centres snapped, a tap strip under every row and tap columns beside each
common-centroid column. LVS refused the estimated wire loads as ideal elements, so the LVS
schematic is built from the three files with the Cw lines removed. The first crossed-gates fault
swapped two identical fingers and changed no netlist; it now rewires a mirrored pair of
fixed-gate fingers to VR.

## 28. Trim failed on the extracted core at ss_cold

With every bench simulating the drawn core's extracted netlist, the untrimmed OUT at ss_cold read
0.965 V against 0.865 V on the schematic, the adaptive stage's gain at 10 nA 6.7 against 9.8, and
the trim ended at 0.803 V with code 7 where the schematic trims to 0.893 V with code 16; the
power-up bench at tt ended at 0.843 V. The extracted netlist holds each finger as a device of its
own, and a single-device run showed multi-finger devices and the same count of single fingers
10 to 28 % apart in current. Not fixed: `signoff/slavant.toml` simulates the schematic core until
the difference is traced, and the switch to the extracted core stands in `signoff/pending`.

## 29. Trim code steps moved PB for tens of microseconds

With 10 mismatch samples at tt, 2 trims ended at 0.789 and 0.975 V. A DAC unit switched off let
its nine-device stack fall to zero V_DS, and at each code step the stacks' channel charge came
from PB. PB moved 6 to 9 mV and recovered with a 5 us time constant, and OUT followed at about
17 mV per mV, mostly through the conditioning stage's bias: 4.7 LSB of error at the decision
(trim_step bench, tt). With the DAC's PB held, the error was 0.03 LSB. Fix: the unit steers its
current to OUT, or through an NMOS on the same gate to VSS, so the stack never turns off. PB now
moves under 0.1 mV, and the error is 0.020 to 0.034 LSB at tt, ss_cold and ff_hot
(doc/trim_step.png).

## 30. Multi-finger devices and drawn fingers differ at the process corners

Of the 100 mV between the extracted and the schematic OUT at ss_cold (entry 28), 7 mV came from
R_out drawn as three bodies of l/3, each with its own 0.96 kOhm of end resistance, and the rest
from the kit's corner threshold shift, which it scales by an instance's total width: an nf=n
instance and n drawn fingers differ by 1 to 4 mV of threshold at ss and ff (none at tt). The
stage's OUT is the difference of two currents on about 180 kOhm, so 2 % in the input device
against 0.7 % in the load moved OUT by 74 mV. Fix: the layout script draws each R_out segment for
R/3, and `scripts/core_netlist.py` types out the core's schematic as single fingers, with a
half-scale stage for the replica. The extracted and schematic OUT now agree within 0.2 mV at the
three corners (adaptive_stage bench, both netlists); the extracted gain is 2 % lower, from 15 fF
of wiring between OUT and the held node PL.

## 31. The adaptive stage's gain followed its input's threshold

The stage's current was set by CO's level, which is a PMOS follower's V_SG above the conditioning
load, against its NMOS input's V_GS: 7.6 uA at ff_hot, 18 uA at tt, 30 uA at ss_cold, and its
gain 12.7, 19.8 and 22.3 at 1 uA. The amplitude rows missed at ff_hot (5.6 to 7.3 mV) and at 10 nA
everywhere (4.6 to 7.3 mV). Attempts, each run with the adaptive_stage bench at tt, ss_cold and
ff_hot and the contrast bench:

1. A loop on the conditioning follower's current (PF) that holds the replica stage's load
   current at a diode's: the stage's current came to 20 to 24 uA at the three corners, but the
   degeneration then followed the corner (S at 1 uA 0.07 V at ss_cold, 0.13 V at ff_hot) and the
   gain at ff_hot was 13.8 against 19.7 at tt.
2. PF and a second loop on the fixed-gate device's gate (VF) that holds the replica's
   degeneration against poly: gain at 1 uA 20.9, 21.3 and 21.8 at tt, ss_cold and ff_hot, but the
   10 nA amplitude 7.1 to 7.9 mV, and at ff_hot the 10 nA level 590 mV from 0.9 V
   (unclipped_10n missed): where VF rises (70 C) the fixed-gate device carries most of the
   current and the V_R-gated device's share of the cancellation falls.
3. The VF loop moved to a series device (XMS) with the V_R-gated device alone in parallel: the
   10 nA level was within 0.2 V at every corner but its cancellation grew with temperature
   (1.53 V at ff_hot with a smaller XMR) and XMS left deep triode at low VF (ss_cold gain 14.2).
   Final: XMS in lvt at W/L 16, a small fixed-gate device on VF in parallel with a wider XMR (the
   two trends cancel), the stage at 36 uA with R_out 230 kOhm and the replica at half scale to
   keep the power at 335 uW: amplitudes 8.2 to 14.7 mV at the three corners, 10 nA level within
   0.16 V. The stage's Gm is now 114 to 185 uS, above the plan's 75 to 125 uS window, which
   stays in `signoff/pending`.

## 32. The new loops had not settled when a 100 us reset ended

With the PF and VF loops, the power-up bench ended at 1.466 V at ss_cold: the main stage's VF and
PF bypass switches were single PMOS devices, which barely conduct at 0.7 to 0.8 V at ss, 0 C, so
the main VF stood 0.19 V from VFR when reset ended and was then held there. With transmission
gates the trim passed, but the amplitude after the trim read 15.8 mV at tt against 14.5 mV in the
contrast bench: VF was still 0.23 V from its final value at release, and VDG 30 mV, since the
loops settle one after the other (rail, VDG, PF, VF). Fix: the VF servo at three units on 24 pF,
the VDG servo at two units, 10 pF instead of 24 pF on the main PF and VF held nodes. The power-up
bench's amplitude now agrees with the contrast bench's within 2 % at tt (14.75 against
14.47 mV) and at ss_cold (12.16 against 12.01 mV).

## 33. The VF loop runs out of range at 70 C

The review of the PF and VF loops (doc/design_review.rst section 7) broke the VF loop at its
servo's output: its gain was 7.3 at tt but 0.08 at ff_hot and ff_hot_lv and 0.15 at tt_hot, with
VF within 63 to 123 mV of VDD. At 70 C the degeneration devices' mobility is lowest, and the
V_R-gated device in parallel with the small fixed-gate one cannot reach the target even with the
series device fully on. One attempt: twelve fixed-gate fingers instead of six brought VF to
1.56 V at ff_hot (1.37 V at tt_hot), but the 10 nA level fell to 0.32 V at ff_hot and 0.46 V at
tt_hot (adaptive_stage bench, schematic), since that device dilutes the V_R control where VF is
high. Raising the degeneration target instead costs gain, which the 10 nA amplitude at ss_cold
(8.2 mV) cannot spare, or current, which the power row cannot. Not fixed: the row stands in
`signoff/pending` (vf_loop_range).

## 34. The conditioning follower ran at twice its current

With the PF loop setting CO's level, the follower carries whatever current gives the V_SG that the
adaptive stage's input needs: 9.2 uA at tt on eight fingers against the 4 uA it was sized for,
and the chain drew 332 uW against the 340 uW limit. A follower of sixteen fingers took 372 uW.
Four fingers at L=2 brought it to 4.6 uA and 317 uW, but the follower's V_SG mismatch, which the
stage's gain of 28 brings to OUT, then left the DAC short of 0.95 V in 2 of 30 samples
(dac_covers_high 0.916 V, CI run of 1034cd5). Fix: eight fingers at L=4, the same W/L on four
times the area (and a two-finger quarter copy in the rail loop): 4.3 uA, 316 uW (power bench,
tt), dac_covers_high at least 0.987 V over the 30 samples (levels bench). The VF loop's held capacitor went from 24 to 10 pF at the same time, so that VF is
5 mV from its final value when a 100 us reset ends at tt (49 mV before).
## 35. The stage's Gm window, the VF loop's range at 70 C and the supply budget

Attempts on the adaptive stage, each run on the schematic core (single fingers) with the
adaptive_stage, contrast and vr_pole benches at tt, ss_cold and ff_hot, against the design of
entry 31 (VF 1.19 / 0.84 / 1.90 V at tt / ss_cold / ff_hot; Gm 116 to 185 uS; amplitude at
10 nA 11.1 / 8.5 / 12.4 mV):

1. The V_R-gated device widened from 36 to 48 fingers (main and replica), so that the parallel
   pair reaches the degeneration target at 70 C: VF came to 1.67 V at ff_hot (0.87 V at tt,
   0.74 V at ss_cold), inside the loop's range, and stage_triode_10n fell to 0.486 at ff_hot
   (0.404 tt, 0.287 ss_cold), met. But the gain spread over the corners: amplitude at 10 nA
   7.49 mV at ss_cold (limit 8) and at 1 uA 16.46 mV at ff_hot (limit 16), Gm 81 to 206 uS, and
   k fell (0.09 at 10 nA, ss_cold). The spread is a ratio of 2.2 against the 2 that 8 to 16 mV
   allows, so no common gain change recovers both ends.
2. The degeneration target raised 21 % (R_t 43 to 52 kOhm): VF 1.80 V at ff_hot, 0.95 V at tt,
   0.77 V at ss_cold; Gm 63 to 183 uS; stage_triode_10n 0.574 at ff_hot and 0.513 at tt; the
   10 nA level 0.47 V from 0.9 V at tt, the 10 nA amplitude 5.5 mV at tt and 2.8 mV at ss_cold.
3. The stage's current cut from 36 to 27 uA (the PF loop's sense diode at four fingers instead of
   three): Gm at tt 53 / 78 / 99 / 116 uS (10 nA to 10 uA), VF 0.99 V at ff_hot (in range), the
   chain's power 289 uW at tt (supply current 161 uA against the 150 uA budget); but VF at tt
   0.72 V and ss_cold 0.68 V, the 10 nA level 0.43 V from 0.9 V at tt, amplitudes 1.2 to 12.0 mV.

Cause, as the runs show it: the 10 nA level rests on the balance between the fixed-gate share
(XMF) and the series device (XMS), which is set by where VF settles at tt. Attempts 2 and 3 moved
VF at tt to 0.95 and 0.72 V, which unbalanced the V_R cancellation at 10 nA, and OUT left its
range before Gm reached its window. Attempt 1 kept the levels but widened the gain's spread
over corners and light. The stage's Gm is I/(nU_T + S)
to first order, and S moves with CO's DC change over light, so the Gm window (a ratio of 1.67)
and the 10 nA amplitude at ss_cold (8.5 mV, 0.5 mV over its limit) leave no room at 36 uA:
bringing Gm at 10 uA under 125 uS takes 1.5 times less gain at 10 nA. Not fixed: the design of
entry 31 stands. stage_gm has three recorded attempts (this entry); stage_triode_10n and
vf_loop_range three (entry 33 and attempts 1 and 2 here); budget_supply one (attempt 3 here).
crossing_chain_gain, whose cause at ff_hot_lv is VF's range, was not run at the crossings in
these attempts, since each failed at the three corners first.

## 36. R_out and the trim LSB outside their windows at the resistor crossings

The crossings run of d72e9bb read R_out 207 kOhm and tau_OUT 0.451 us at ff_hot_highrc (high
poly, limits 200 kOhm and 0.45 us) and an LSB of 14.9 mV at ss_cold_lowrc (low poly, budget 15 to
25 mV): R_out's poly spreads by 1.42 between the two, inside the LSB window's 1.67 but placed too
high. Attempts, each run with adaptive_stage, contrast and levels at tt, ss_cold and ff_hot and
at the two crossings, schematic core:

1. R_out 222 kOhm, the DAC unit's stack of nine cut to eight (104 to 118 nA), and the
   conditioning load 65 to 68 kOhm to keep the chain's gain: LSB 16.2 to 23.2 mV at the
   crossings, but R_out 205 kOhm at 10 nA at ff_hot_highrc.
2. R_out 214 kOhm and the load at 70 kOhm: R_out at most 198.8 kOhm and tau_OUT at most
   0.419 us at ff_hot_highrc, LSB 15.8 mV at ss_cold_lowrc and 22.6 mV at ff_hot_highrc
   (19.2 mV at tt), amplitudes at 10 nA 8.94 / 11.27 / 12.40 mV at ss_cold / tt / ff_hot
   against 8.49 / 11.10 / 12.37 before. Kept; the trim at tt ends at 0.877 V in 9 cycles.

## 37. The load's drain wiring coupled OUT to its held gate

The 2 % gain loss of the extracted core (entry 30) came from 14.7 fF between OUT and PL, and
nearly all of it lay inside the load's fingers, not between the channel tracks: every drain
column had li and metal1 over its whole 4 um height beside the L=8 gate poly, and the metal2
drain track ran 2 um below the gates (3.4 fF for each 7-finger copy, Magic extraction of layout
variants). PL is held on a capacitor, so OUT fed back onto the load's gate. A metal1 shield on
the tap strip changed nothing. Fix: the load's drains are contacted over their lowest 0.5 um
only and run on a metal1 track 5 um below the row, which leaves 2.5 fF. The extracted gain is
now 0.5 % below the schematic's at tt, ss_cold and ff_hot (adaptive_stage bench, both
netlists). The extracted supply ripple rose by 0.4 to 1.5 dB, since that coupling had been
cancelling part of it.

## 38. The VF loop had no margin to read at 70 C

The loop bench now breaks the PL, PF and VF loops at their servos' outputs, through a probed
copy of the reference that scripts/loop_probes.py types out. At ff_hot the VF loop's gain is
0.070 at every frequency (0.068 at ff_hot_lv, 0.12 at tt_hot, 0.19 at ss_hot_lv and 0.95 at
ff_hot_highrc), so it has no crossover. A margin read at a crossing that does not exist would
have passed, and a meas that found nothing made signoff drop every figure of that corner. Fix: a
loop whose gain stays below 1 prints 0 degrees, so loop_stability reads it as unmet at ff_hot;
the crossing search runs only where the gain exceeds 1. Where they regulate, PL has 49.5 to
62.5, PF 68.1 to 87.5 and VF 68.0 to 92.8 degrees over the corners and crossings, in normal
mode and in reset. The cause is the VF loop's range (entries 33 and 35).

## 39. Lowering the front end's loop gain cost the 10 uA amplitude

Architecture section 7 asks for a loop gain A of at most 4.7 where the input and FE poles lie
within a decade. A two-pole fit of the loop bench's sweep puts that from about 0.8 uA up, where
A is 11.4 to 4.9 at tt (3.4 at 10 uA, met), with margins of 57 to 81 degrees. One attempt:
doubling the shunt stack brought A to 31 at 10 nA and 1.5 at 10 uA and the 10 uA margin to 90 to
95 degrees, but amplitude_10u fell to 7.92 mV at ss_cold (contrast bench; limit 8), since the FE
swing scales as A/(1 + A) and the shunt lowers A at every current together. Reverted.

Two more attempts, loop bench at tt, ss_cold and ff_hot, with A and the pole ratio at 1 uA from
a two-pole fit of the bench's sweep (where the phase is -90 degrees, |T|/A = sqrt(r)/(1 + r);
10.3 / 9.8 / 10.7 and 7.8 / 7.3 / 8.8 at tt / ss_cold / ff_hot before; the fit holds up to
about 2 uA, above which Mfb's C_gs feeds FB forward to IN):

2. The shunt stack halved and a regular-threshold NMOS diode (W=4 L=3, four fingers) beside it,
   whose square-law conductance rises less steeply with light: at tt A was 30.7 at 10 nA, 4.6
   at 0.8 uA, 4.2 at 1 uA and 1.5 at 10 uA (pole ratio 61 at 1 uA, pm_10u 83.7 degrees), but
   9.4 at 1 uA at ff_hot, and at ss_cold the loop had no unity-gain crossing at 6.3 uA (A 0.71
   at 10 uA in a copy of the sweep): FE carries two lvt thresholds and the diode one, so at
   ss_cold, where FE is 0.11 V higher, the diode took twice its tt current. Reverted.
3. A 1 pF MIM capacitor from IN to VSS, to move the poles apart: the pole ratio at 1 uA fell to
   7.3 / 7.0 / 7.9 with A unchanged, pm_10u to 52.7 to 53.2 degrees and bw_10n to 69.6 kHz at
   ff_hot. At 1 uA the FE pole is the lower one, so a slower input pole brings them closer.
   Reverted.

Not fixed: a stack of weak-inversion lvt diodes tracks FE over the corners but cannot give
A at most 4.7 at 0.8 uA while keeping about 10 at 10 nA and 1.5 at 10 uA for the amplitudes at
ss_cold; a shunt with a threshold of its own has the right shape at tt only.

## 40. Supply ripple through the rail, the conditioning follower's source and the load

A 1 kHz ripple on VDD reached OUT at -17.5 dB at tt and -6.3 dB at ss_cold at 1 uA (adaptive_stage
bench, extracted, after entry 37). Split by path with VDD the only AC source (V at OUT per V of
VDD, 1 uA): the conditioning follower's source XMFS -0.14 to -0.16 at every corner, through CO
and the stage's gain of 26 to 28; the VC rail -0.42 at ss_cold (-0.02 at tt), where the rail
source of PB units had 191 mV of V_SD against a V_dsat of 151 mV (g_ds 5.3 uS); FE -0.07; and
the load's own g_ds +0.10 to +0.15, which cancels part of the rest. PL follows VDD within
0.012 dB. Attempts, adaptive_stage at tt, ss_cold and ff_hot, extracted:

1. A self-cascode under the load (28 fingers W=4 L=2 lvt on PL between the load and OUT): OUT at
   10 nA rose to 1.26 V at tt, gain at 10 nA 4.8 at ss_cold, ripple -9.7 to -24.6 dB. The PF
   loop holds PL at the V_SG of a sense diode of one plain load finger, so the composite load
   carried less current there and starved the stage. Reverted.
2. Both rail sources on a diode of their own (XPBW) at a quarter of the current density, in weak
   inversion: g_ds 2.0 uS at ss_cold, VC's path -0.17; ss_cold -20.2 / -13.2 / -12.6 / -18.6 dB
   (10n / 100n / 1u / 10u). No single device does better with 190 mV at 0 C (g_ds/I 0.27 /V at
   L=8, 0.44 /V at L=16 in device sweeps), and a cascode does not fit. Kept: the rail sources
   had also run 14 % below their unit count, which left the main follower's current off the
   replica's and OUT 34 to 41 mV below the replica's level.
3. The follower's source cascoded (XMFC) from a gate that follows VDD (an eighth of its current
   through a diode at four times its density): its path fell to -0.011 to -0.017. With 2 and 3:
   tt -27.9 / -54.1 / -79.0 / -24.6 dB, ss_cold -27.2 / -17.1 / -17.1 / -38.1 dB, ff_hot
   -32.5 / -30.7 / -32.5 / -30.3 dB. Kept, since every met row held (contrast, levels, rail and
   power at the three corners) and each lowered the ripple; power at tt rose from 316 to
   329 uW.

Not fixed: what is left is the load's own share (+0.10 to +0.23), FE's (-0.05 to -0.07) and at
ss_cold the VC rail (-0.17 to -0.20); the tt figures at 100 nA and 1 uA are a cancellation among
them, not small paths. A regulated rail source was not built.

## 41. The V_R share bench read overcancellation as undercancellation

benches/vr_pole.sp took k from the ratio of |OUT/FE| at 0.01 Hz and 1 kHz, so a V_R path that
cancelled more than the chain's change read as 2 - k. At 10 nA the transfer at 0.01 Hz has the
opposite sign (phase 175 to 179 degrees): k was 1.55 at tt and 1.83 at ss_cold, not 0.44 and
0.15 (ff_hot's 0.67 was right), and 1.02 to 1.12 at 100 nA. Holding V_R still (1 kF on VR) gave
k of -0.001 to -0.004, so all of k is the V_R path. Fix: the bench keeps the sign, from the real
parts of OUT/FE.

## 42. The V_R share does not reach 0.75 to 0.8 at every current

k is the V_R generator's gain times the stage's sensitivity to V_R per unit of FE's direct path.
That sensitivity is 2.2 to 2.4 at 10 nA, 0.89 to 0.97 at 1 uA and 0.67 to 0.73 at 10 uA at the
three corners. The transfer unit's gain is flat in light (0.69 / 0.86 / 0.84 at tt), and 0.31 at
ff_hot and 10 nA, where its lvt input is nearly off. Attempts, vr_pole bench at tt, ss_cold and
ff_hot, signed k at 10n / 1u / 10u:

1. Segment current times three, source resistor 10 kOhm: tt 0.70 / 0.53 / 0.42, ss_cold
   1.12 / 0.54 / 0.39, ff_hot 0.23 / 0.51 / 0.46. V_R rose 0.18 V and the stage's sensitivity
   fell with it; the pole fell to 0.88 Hz at ss_cold and 10 uA.
2. An input stack copying the front end's own two devices (current in proportion to the square
   root of the photocurrent at every corner) on 60 kOhm: V_R's gain agreed over the corners
   within 10 %, but k was tt 0.29 / 0.68 / 0.71, ss_cold 0.42 / 0.86 / 0.85, ff_hot
   0.27 / 0.64 / 0.71, since B no longer followed the corners as the stage needs.
3. That stack and an lvt branch on 100 kOhm for the level: 1 uA within 2 % at the three corners
   (0.80 / 0.79 / 0.81), but 10 nA 1.62 / 1.64 / 1.09 and 10 uA 0.62 to 0.64.

A grid of 24 sizes of the second stack did no better than a worst |k - 0.775| of 0.44. Not
fixed: the transfer unit sees only FE, PB and NB, and the window is +/-3 %; the stage's V_R
sensitivity falls threefold over light. The transfer unit is as it was.

## 43. The V_R pole fell below 1 Hz at ss, 70 C, 1.62 V

The NMOS pass pair's conductance at ss_hot_lv was half its value at the three corners (0.11
against 0.21 to 0.24 nS): its short diode and the L=20 pass devices do not track there. The pole
was 0.78 Hz, and at ss_cold (1.27 Hz) OUT was 412 mV from 0.9 V 200 ms after a step down. Fix:
the NMOS side's bias source at W=0.55 (38 nA instead of 27 nA). Poles 1.90 to 4.48 Hz at the
corners and 1.19 to 4.47 Hz at the crossings (vr_pole, schematic); the step-down error at
ss_cold 296 mV (311 mV extracted). The faster pole lets more of the pass devices' noise past
10 Hz: the 10 Hz density ratio rose from 6.95 / 7.05 / 10.6 to 7.75 / 7.78 / 11.2 (noise bench,
tt / ss_cold / ff_hot).

## 44. The 10 Hz noise density is flicker, not the V_R referral

With the V_R pole at 1.2 to 4.5 Hz, the signal gain at 10 Hz equals that at 1 kHz, so the
1/(1 - k) referral of architecture section 6 does not act there. The 10 Hz input-referred power
at 10 nA, as a multiple of the whole 1 kHz density squared (tt / ff_hot; 9 would meet the
budget): the adaptive stage's input flicker 25 / 25, the V_R pass devices' noise above the pole
10 / 33, the conditioning follower 10 / 11, and at ff_hot the reference's PF servo and diodes 33.
One run: the V_R capacitor at ten times its area, which removes the V_R path's share, still gave
6.0 / 6.5 / 8.3 times at tt / ss_cold / ff_hot and broke the pole rows. Not fixed.

## 45. Conditioning gain at 10 uA, 70 C and 1.62 V

At 10 uA FE rises 0.08 V, and the input device keeps only 63 % of its trim current at ff_hot_lv,
so the conditioning gain there was 0.57 dB below tt's (chain_gain bench at the crossings; budget
0.5 dB). The fall is about dFE/(d0 + n U_T), so a larger drop d0 helps, and the rail's headroom
at ss_cold_lowrc (VDD - VC at least 150 mV) pays for it. Attempts, chain_gain and rail at the
three corners and the crossings:

1. Rail target 65 to 75 mV (d0 0.159 V): -0.483 dB, but VDD - VC 145 mV at ss_cold_lowrc.
2. Rail target 70 mV: -0.521 dB.
3. Target 75 mV and the input at twelve fingers instead of eight, whose lower V_SG gives the
   headroom back: -0.492 dB, 166 mV, every crossing within 0.5 dB and the loop, headroom,
   bandwidth, noise, amplitude and THD rows met; the gain rose 3.5 % and amplitude_10u_stretch
   read 13.67 mV at ff_hot (13.5, a stretch row). Reverted at the time.

Kept, with the changes of entries 36 and 40: the twelve-finger input and a target of 80 mV on a
67 kOhm load (d0 0.17 V), which also sets the chain's gain for amplitudes of 8.60 to 15.43 mV at
the three corners (contrast, extracted core). The conditioning gain at 10 uA is -0.45 dB at
ff_hot and -0.52 dB at ff_hot_lv against tt, with VDD - VC 150.4 mV at ss_cold_lowrc and 10 uA:
the two budgets meet at this d0 and cannot both hold with margin. Not fixed.

## 46. Supply current above the 150 uA budget

The chain draws 182 uA at tt (328 uW, power bench; the row's 340 uW is met). By the load
currents that the adaptive_stage bench prints and the unit counts and operating points in the
netlists' comments (not a per-branch measurement): the adaptive stage and its half-scale replica
about 58 uA, the two rail followers 24 uA, the five servos about 16 uA, the two V_R transfer
units up to about 37 uA at 10 uA of light, the rest in the front ends, the conditioning
followers, the bias and the DAC. Attempts, each against the power bench at tt:

1. The stage at 27 uA instead of 36 (entry 35, attempt 3): 289 uW (161 uA), but the 10 nA level
   and the amplitudes were lost.
2. Every servo's bias halved (its tail mirror at half ratio): 305 uW at tt (169 uA), but the
   power-up bench at ss_cold ended at 0.323 V, the loops not settled when the 100 us reset
   ended (system bench).
3. The rail followers at 8 and 10 units instead of 11 and 13: 317 uW at tt (176 uA), VC's
   impedance 0.062 of the degeneration (budget 0.1), the contrast, noise and THD rows met at tt.
   Reverted, since it leaves the budget 26 uA short and was not run at the other corners.

Not fixed: reaching 150 uA takes the stage's current or its replica's scale, which entry 35 shows
the 10 nA level cannot spare.

## 47. The 10 Hz noise density: gate area and the V_R capacitor

The noise bench's 10 nA density ratio (10 Hz over 1 kHz) was 7.57 / 7.65 / 10.90 at tt / ss_cold
/ ff_hot against a budget of 3. A source of pure 1/f noise alone gives 10, and at tt the
adaptive stage input's flicker made 42 % of the 1 kHz power, so cutting a flicker source lowers
the 1 kHz density as well and the ratio moves little. Shares below are a device's 10 Hz
input-referred power as a multiple of the whole 1 kHz density squared (9 meets the budget), from
the noise bench's per-device plot. Attempts, noise bench at tt, ss_cold and ff_hot, each on top
of the one before:

1. The conditioning follower XMF, its source XMFS and the cascode bias mirror at L=8 with twice
   the fingers (four times the gate area, the same W/L), extracted core: their share fell from
   8.8 to 2.7 at tt; ratio 7.54 / 7.65 / 11.18.
2. The stage input XM1 at L=4 with 40 fingers of 1.5 um (four times the gate area), the VF
   loop's sense diode at two L=4 fingers with it (left at L=2, the chain's gain fell 25 %
   through the VF loop's target), schematic core: XM1's share fell from 20.7 to 8.8, but the
   1 kHz density fell 24 % too; ratio 7.99 / 8.11 / 12.40 (noise_10n 0.135 / 0.146 / 0.133 %).
3. The V_R low-pass at four NMOS and four PMOS pass pairs on 96 pF instead of one pair on 24 pF,
   the pole held at 2.1 to 4.8 Hz: its share fell from 35 to 10.6 at tt and from 68 to 19.7 at
   ff_hot; ratio 6.38 / 6.93 / 10.50. With the PF held capacitor at 40 pF as well, 10.37 at
   ff_hot: the reference's PF-loop share (about 42 at ff_hot) does not reach the stage through
   the PF low-pass.

Left after attempt 3 at tt (sum 40.7 against 9): the V_R low-pass 10.6, XM1 8.9, the V_R
transfer unit 6.0, XMR 4.4, the follower 4.2. Meeting 3 needs every flicker source and the V_R
low-pass cut about five times together, and the 1 kHz floor made mostly white. All three
reverted; the contrast, levels and power benches were not run on them.

## 48. The V_R noise share read zero on the extracted core

scripts/noise_share.py picked the V_R generator's devices by the instance name xcore.xvr, which
the extracted core does not have (its devices are numbered), so in every signoff run since the
core was extracted the noise bench printed vr_share_10n_pct and vr_share_10u_pct as 0. No row
reads them, but a zero that means "not found" is not a measurement. Fix: the script takes the
extracted core's devices with a terminal on one of the generator's labelled inner nets (xvr_...)
from the run's netlist, and fails when a group matches no device; tests with an extracted
netlist, and with a group that matches nothing.

## 49. Chain gain at the low-supply and low-resistor crossings

The crossings run of 6d25629 (schematic) read the chain gain against tt's (6.63 / 8.14 / 9.05 /
8.73 at 10n / 100n / 1u / 10u, extracted) at -2.2 / -2.3 / -2.0 / -2.2 dB at ff_hot_lv, -1.7 dB
at 10 nA at ss_hot_lv and -2.4 dB at 10 uA at ss_cold_lowrc (budget +/-1.5 dB). At 70 C the VF
loop does not regulate (entry 33); at 10 uA and 1.62 V R_out with the devices' r_ds falls to
117 to 132 kOhm against 151 at tt. Attempts, chain_gain and adaptive_stage at ff_hot_lv,
ss_cold_lowrc and ss_hot_lv and contrast at the three corners, schematic core:

1. The V_R-gated device at 42 fingers instead of 36: VF 1.53 V at ff_hot_lv; ff_hot_lv -0.7 /
   -1.3 / -1.4 dB at 10n / 100n / 1u, but -2.6 dB at 10 uA, and ss_cold_lowrc -2.6 dB at
   10 uA; at the corners amplitude_1u 16.50 mV at ff_hot (limit 16) and amplitude_10n
   8.06 mV at ss_cold.
2. The V_R transfer unit's segment source at twelve fingers instead of eight (V_R higher, so
   the V_R-gated device carries more at 70 C): ff_hot_lv 10 uA fell to 5.32 (-4.3 dB), and at
   ff_hot the 10 nA gain to 4.0, amplitude_10n 7.44 mV, the 10 nA level 551 mV from 0.9 V.
3. The load at L=12 with 42 fingers (its sense diode and NB units scaled with it), for more r_ds
   at 10 uA and 1.62 V: R_out at 10 uA 131.6 kOhm at ff_hot_lv and 116.5 at ss_cold_lowrc,
   unchanged to 0.5 %; the chain gain unchanged to 1 %. The load's r_ds is not what falls there.

Not fixed: the row stands in `signoff/pending` (crossing_chain_gain).

## 50. Two benches named nodes that the changes had renamed

The whole signoff run after the changes of entries 36 and 40 failed two rows that had been met.
trim_step_settling gave no value: the bench saves the switched unit's stack nodes, and S8 no
longer exists in a stack of eight (ngspice stopped on the missing vector, so the row failed as
it should). hold_drift read 12 to 23 mV: the hold bench tied the rail source's filtered gate PBF
to PB, its driver before the rail got a diode of its own (PBW), and closing that tie moved OUT by
0.46 to 0.69 V, which the bench took for drift. Fix: the benches name S7 and PBW (trim_step
settles to 0.033 to 0.035 LSB, hold_drift 0.28 to 0.44 mV at tt, ss_cold and ff_hot), and the
hold bench now fails when closing the ties moves OUT by more than 10 mV (a scratch run with the
old tie stopped there, at 0.687 V).

## 51. A segmented resistor drawn short of LVS's tolerance

With R_out's resistor at 185 kOhm in three segments, LVS of the redrawn core failed: each
segment had been drawn for R/3 with heads of its own, so the merged drawn length was 183.03 um
against the schematic's 184.96 um, 1.04 % short, over LVS's 1 % (at 214 kOhm the gap had been
0.9 %, inside by chance). Fix: each segment's body is l/3 of the schematic's l, so the segments
add up to it; the drawn resistor is 1 % above the schematic's R through the heads, as the
script's comment says.

## 52. The input's cascode on CO left the input at the edge of saturation

An input cascode of 20 regular-body low-Vt fingers (W=1.5 L=0.5) with its gate on CO gave the
input XM1 a V_DS of V_GS(XM1) less V_GS(XMC); with the cascode's body on VSS and its source on
DI at about 0.2 V, its threshold rose, and XM1 sat 2 to 7 mV below its V_dsat at tt
(adaptive_stage bench, schematic). Fix: 40 fingers, each in an isolated p-well with the body on
DI (deep n-well, ring on VDD): XM1 now has 46 to 88 mV above V_dsat at the three corners and
eight crossings.

## 53. A longer load for r_ds cost the PL loop its margin

The load at W=8 L=16 per finger (from 4/8), for r_ds at 10 uA and 1.62 V, took the PL loop's
margin to 33.8 degrees at tt and 28.2 at ff_hot (loop bench, schematic): the load's gate area on
PLR four times larger. The stage's current also fell 4 %, since the PF loop's sense diode (4/8
fingers) no longer matched the load's finger. A load of 8/8 with the sense diode left at 4/8
made each load finger carry about twice the sensed current: at ff_hot_highrc and ss_hot_lv VF
went to VDD and OUT at 10 nA to 1.7 and 1.4 V. Fix: the load back at 4/8; a load of 8/8 works
only with the sense diode's finger changed with it (entry 55).

## 54. R_out over 200 kOhm hot with high resistors once the input was cascoded

With the cascode the input's r_ds no longer shunts R_out, and at 185 kOhm of poly R_out read
203.6 kOhm at ff_hot_highrc and 10 nA (limit 200; adaptive_stage bench, schematic). Fix: the
resistor at 178 kOhm, giving at most 196.6 kOhm and 0.423 us there, and 162.8 / 150.2 kOhm at
10 nA / 10 uA at tt.

## 55. The load's r_ds at 10 uA and 1.62 V

The rows stage_rds_load and stage_rds_input ask for the load's and the input's r_ds at least
ten times R_out at every current. The cascode (entry 52) met the input's everywhere (at least
21.8 times, schematic, the three corners and eight crossings), but at 10 uA OUT stands at 1.10
to 1.24 V (the V_R path cancels about half of the chain's DC change there, vr_share_10u), so at
1.62 V the load has only about 0.45 V of V_SD. Attempts (adaptive_stage bench):

1. The load at 8/16 per finger: the PL loop lost its margin (entry 53).
2. Single-device sweeps of the load's finger, W up to 48 um and L up to 20 um at 37 uA and
   0.45 V of V_SD: at most about 1.0 MOhm, against the 1.5 MOhm that ten times R_out needs. A
   cascoded load does not fit in 0.45 V.
3. The load at 8/8 with the PF loop's sense diode at the same finger (now in the design): the
   least ratio at tt rose from 7.24 to 8.70 and the 10 uA amplitude at ss_cold_lowrc from 8.60
   to 9.52 mV (schematic), but ss_cold reads 4.63 (extracted core).

Not fixed: stage_rds_load stays in `signoff/pending`; the remedy is OUT nearer 0.9 V at
10 uA, which is the V_R path's share (vr_share_10u).

## 56. More VR-gated fingers alone did not give the VF loop its range

With the fixed 86 mV target, 56 to 64 VR-gated fingers gave the VF loop 9.1 to 14.6 of DC gain
at ff_hot, but at ss_cold its margin fell to 17 to 41 degrees (loop bench, schematic): VF reaches
CO through the PF loop, and at ss_cold, where the series device runs nearest its threshold, the
VF loop's plant is about twenty times steeper, so its crossing moved onto the PF loop's. At 64
fingers the 10 uA level also came to 368 mV from 0.9 V (406 mV with a weaker series device).
A longer NMOS mirror alone in the VF servo (lm=8 on XMO) left its g_ds at about 79 nS at
ff_hot. Fix: the servo's six mirror devices four times longer at the same W/L (lm=4, about six
times the DC gain), the target PTAT (entry 57), 50 fingers: the least DC loop gain of the bias
servos is 17.8 / 20.1 / 13.1 at tt / ss_cold / ff_hot, with 54.8 / 49.8 / 54.8 degrees of least
margin among the loops (loop bench, run a619d51).

## 57. The PTAT target's first cuts

The current source REF over poly first drove a PMOS from the servo onto 900 kOhm: SP swung 0.73
to 1.17 V in the start-up transient (a gain of about 18 behind the servo and two high-impedance
poles). Fix: an NMOS low-Vt follower on REF/2 into a PMOS diode; it settles in 15 to 20 us (ptat
bench). The sink on ST ran 7 % low (a W=2 L=4 unit at 0.11 V gave 0.33 uA, not 0.5): the sinks
are now fingers of the weak-inversion diode XMA, with the follower's current as large as the
target diode's, so that a few per cent of sink error moves ST by about a millivolt. With 20 pF
on the VF servo, VF was still 26 mV off after the 100 us reset at ff_hot (it overshoots to VDD
while CO starts up); at 10 pF ss_cold read 44 degrees: 12.8 pF gives 50 degrees and 4 mV. The
target at 85.5 mV (fixed part 10 kOhm) put the 10 uA level 368 mV from 0.9 V: 8 kOhm gives
89 mV at tt and 344 mV (levels bench, schematic).

## 58. The temperature law at 1 uA and 10 uA

At tt_cold and tt_hot the amplitude estimate against tt's (schematic, before the load's change)
read -0.02 / -0.38 / -0.47 / -0.64 dB and -0.24 / +0.25 / +0.54 / +0.92 dB at 10 nA / 100 nA /
1 uA / 10 uA (budget +/-0.3 dB). The PTAT target carries the law at 10 nA, where the
degeneration dominates, but the stage's gain at 10 uA stays at 27.2 to 27.4 from 0 to 70 C.
Attempts:

1. The target 11.7 % higher at tt: the gains moved -1.24 / -0.82 / -0.67 / -0.26 dB, so the
   slope that 10 uA needs (about 29 % more target at 70 C) would take about 3 dB off 10 nA.
2. A steeper fixed part (1 uA on 51 kOhm): ST read 79.8 / 86.5 / 97.8 mV at tt_cold / tt /
   tt_hot, the slope unchanged, since the follower's current is a difference that itself rises
   9 % from 0 to 70 C.
3. The fixed part at 5 kOhm (a larger PTAT share): the 10 nA gain fell 1.1 dB at tt.

Not fixed: the law needs a handle on the light profile over temperature (the degeneration
carries the law only where it dominates the stage's Gm); the figures of the final run are in
doc/crossings.md and `signoff/pending` (budget_temperature_law).

## 59. amplitude_1u over its limit at ff_hot after the stage's changes

The whole signoff run of 92bd7bc read amplitude_1u 16.03 mV and function 16.14 mV at ff_hot (limit
16; 15.43 mV at run 09ee99b), found also by the review (doc/design_review.rst section 10, W1):
the law's residue at 70 C (+0.40 dB at 1 uA, doc/crossings.md) and the cascode's higher R_out.
The same revision gave tau_OUT 0.452 us at ff_hot_highrc and 10 uA (budget 0.45). Fix: R_out's
resistor at 174 kOhm instead of 178: 15.64 mV at 1 uA and 15.75 mV for function at ff_hot,
8.61 mV at 10 nA at ss_cold (limit 8), tau_OUT at most 0.443 us at ff_hot_highrc (run 983d60f).

## 60. light_step_down at ss_cold after the VF loop's changes

The whole signoff run of 92bd7bc read light_step_down 548 mV at ss_cold (limit 350; 340 mV at
run 09ee99b) and light_step_up 356 mV. Up, OUT's error is its settled 10 uA level at code 16
(1.24 V at ss_cold; vr_share_10u 0.31). Down, 200 ms after the step to 10 nA OUT stands at 0.37
V against its settled 0.67 V: VR's tail settles on its 1.77 Hz pole, and the stage's V_R
sensitivity at 10 nA rose with the 50 VR-gated fingers and VF at 0.75 V at 0 C. One attempt: R_out
at 174 kOhm (entry 59) gave 348 mV up (met) and 533 mV down. Not fixed: light_step_down stands in
`signoff/pending`.

## 61. The core's own sign-off lost its bench when the ptat block came in

signoff/adaptive_core.toml ended SIGNOFF FAIL after the ptat block was added: its core_gain bench
includes the reference directly, and that now instantiates the ptat block, which the
configuration's decks did not include ("unknown subckt ... ptat"). Fix: every bench that includes
analog/reference.spice includes analog/ptat.spice beside it.

## 62. The crossings' document read a contrast folder that signoff had refused

`make crossings` runs the contrast bench at the two crossings nearest the limits into
build/crossings_contrast. A copy of earlier contrast runs stood there, signoff refused the folder
("holds files that signoff did not write"), and the script read the stale runs as if they were
this revision's. Fix: the script fails its contrast check when signoff sim stops with an exit code
other than 0 (every row met) or 1 (a row missed); the document was typed out again from a fresh
run (run 983d60f).

## 63. The amplitude above 16 mV at 1.98 V and 70 C with typical and slow devices

The contrast bench at tt, 1.98 V, 70 C reads 16.04 / 16.08 mV at 1 / 1.5 uA, and at ss with high
resistors and capacitors, 1.98 V, 70 C 16.10 / 16.14 mV (limit 16; rows amplitude_hot_hv_*, run
eaeede8). No named corner or crossing paired heat with the high supply at typical or slow devices,
and the four named currents miss the peak of the amplitude against current at 70 C, between 1 and
2 uA. Cause: the PF sense sink XNSD has V_DS = PD = VDD - V_SG, so its current rises 6.2 % from
1.62 to 1.98 V (ss, 70 C, a scratch operating point); the PF loop carries that into the stage's
current (load 33.1 to 36.0 uA) and the VF loop, holding the replica's degeneration drop at ST,
lowers the degeneration with it (VF 0.85 to 0.98 V), so the stage's gain at 1 uA rises 14.2 %
(adaptive_stage at ss_cold's process and passives, 70 C, at both supplies, run eaeede8).

Three attempts, each a cascode on the sink biased from a diode (XMAC) stacked on the ptat block's
XMA, so that the sink's drain stands at XMA's drain at any supply (the stage's gain at 1 uA then
rose 6.4 % from 1.62 to 1.98 V at ss, 70 C, run 7297679); they differ in the sink's count, which
sets the stage's current at ss_cold:
1. 32 fingers (four times XMA): the rows at 1.98 V, 70 C met (at most 15.17 mV), but
   light_step_up read 351.1 mV at ss_cold (limit 350, 348 mV before; whole run of 7297679).
2. 31 fingers: amplitude_10n 7.91 mV at ss_cold (limit 8; contrast bench on the working tree
   between 7297679 and f9bb8ee), light_step_up 330.8 mV.
3. 31 fingers and one at L=3 (0.85 of a finger): amplitude_10n 8.71 mV and light_step_up 348.3
   mV at ss_cold, the rows at 1.98 V, 70 C at most 15.02 mV (run f9bb8ee), but supply_ripple_10n,
   met before at tt (-31.0 dB) and ff_hot (-32.0 dB), read -29.66 and -29.23 dB (limit -30): at
   10 nA the stage's own supply ripple and CO's ripple times the stage's gain partly cancel, and
   with the supply's share of the current gone the 10 nA gain at ff_hot fell from 17.6 to 15.4.
None is kept, since each loses a row that holds now: the circuit is as in run eaeede8, and the
rows at 1 and 1.5 uA stand in `signoff/pending` with their figures. The window left is narrow:
at ss_cold the 10 nA amplitude and the 10 uA level after trim leave about 2 % of the stage's
current, and at 1.98 V the 10 nA ripple needs the gain that the 1 uA amplitude must not have.
