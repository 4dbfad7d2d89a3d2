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
