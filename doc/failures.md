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
Not fixed: it needs a change of the stage's reference. The rows stay in signoff/pending.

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
The bench keeps the clock running from the start, as on the chip; the cause is listed in
signoff/pending.
