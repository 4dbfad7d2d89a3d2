# Slavant

Slavant is a self-calibrating photocurrent front end for an ambient-light sensor on SKY130. It
takes a photodiode current of 10 nA to 10 uA and gives an output centred near 0.9 V for the chip's
ADC, whose swing for 5 % optical contrast is held between 8 and 16 mV peak over that range. Gain
that tracks the input's DC level comes from triode degeneration gated by V_R, a voltage that
follows the front end's DC level. At power-up a successive-approximation search trims the output
level with a 5-bit current DAC. The supply is 1.62 to 1.98 V and the temperature 0 to 70 C.

The circuit is hand-written SPICE at transistor level, one block a file in `analog/`, sized from
gm/ID tables that `sizing/gmid.py` builds from ngspice sweeps. The trim search is synthesisable
SystemVerilog in `rtl/`, simulated with the circuit through ngspice's d_cosim and Icarus.

## 1. Block diagram

The main chain is the front end, the conditioning stage and the adaptive gain stage. A replica of
the chain, biased at the trim point, sets five bias nodes through servos: the conditioning rail VC
(the conditioning stage's current), the degeneration gate VDG (its resistance against poly), the
adaptive load's gate PL (OUT at REF), the conditioning follower's bias PF (the adaptive stage's
current, by moving CO's level) and the adaptive degeneration's gate VF (its resistance against
poly at the trim point). Each reaches the main chain through a low-pass outside its loop that is
bypassed in reset.

    IN --> front_end --FE--> conditioning --CO--> adaptive_gain --+--> OUT
              |                ^ VC, VDG, PF       ^ VR   ^ PL, VF |
              +------FE----------------> vr_generator --+   |      +-- trim_dac <-- D[4:0]
                                       (low-pass, bypassed in reset)
    IBIAS --> bias --> reference: replica chain at 1 uA --> servos --> VC, VDG, PL, PF, VF
    REF --> comparator(OUT, REF) --CMP--> trim_logic (search in d_cosim) --> D[4:0], DONE

| block | file | what it is |
|---|---|---|
| bias | analog/bias.spice | NMOS and PMOS bias rails from IBIAS, and the replica's 250 nA photocurrent |
| front end | analog/front_end.spice | NMOS common source M1, PMOS current-source load, diode shunt stack, NMOS feedback device Mfb |
| conditioning | analog/conditioning.spice | weak-inversion PMOS common source hung from the rail VC, degeneration of a triode PMOS (gate VDG) in series with poly, poly load, PMOS follower biased from PF |
| adaptive gain | analog/adaptive_gain.spice | NMOS common source, PMOS load (gate PL), triode degeneration on VR beside a fixed-gate device, both in series with a low-Vt device (both gated by VF), 214 kOhm poly to VSS; single fingers typed out by scripts/core_netlist.py, with a half-scale copy for the replica |
| V_R generator | analog/vr_generator.spice | transfer unit (two inverter-based stages with a segment source) and a pseudo-resistor low-pass on 24 pF; typed out by scripts/core_netlist.py |
| servo | analog/servo.spice | symmetrical OTA, about 2 uA |
| reference | analog/reference.spice | replica chain at the trim point (stage at half scale, 8 always-on DAC units), the VC rail and VDG loops (vc_rail), the PL, PF and VF servos and the low-passes to the main chain |
| adaptive core | analog/adaptive_core.spice | the main adaptive stage and V_R generator, drawn by layout/adaptive_core.py |
| trim DAC | analog/trim_dac.spice | 31 steered PMOS unit cells of analog/dac_unit.spice (the current goes to OUT or to VSS, so the source never turns off), typed out by scripts/trim_dac_netlist.py |
| comparator | analog/comparator.spice | StrongARM latch with a NAND SR latch |
| trim logic | analog/trim_logic.spice | rtl/trim_sar.sv in d_cosim, sky130_fd_sc_hd buffers and a dlclkp clock gate |
| top | analog/slavant.spice | instances only |

The adaptive core is drawn with gdstk (doc/adaptive_core.png, 316 by 136 um). Its VR-gated and
fixed-gate degeneration fingers stand in three common-centroid columns with dummies at the ends,
with the series low-Vt device and the 24 pF capacitor beside them. `signoff/adaptive_core.toml` holds its DRC, LVS and capacitance
extraction, and every bench of `signoff/slavant.toml` that uses the core simulates the extracted
netlist.

## 2. Pins

The IP has nine pins.

| pin | direction | level | function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | one supply |
| IN | input | 0.34 to 0.45 V | photodiode cathode; the photocurrent flows out of IN |
| OUT | output | 0.9 V +/- 50 mV after trim | to the ADC, loaded by 2 pF |
| REF | input | 0.9 V | reference for the comparator and the PL servo |
| IBIAS | input | 1 uA into the pin | reference current from the chip's bias block |
| CLK | input | 1 MHz, rail to rail | trim clock |
| RST_N | input | low in reset | holds the V_R low-pass bypassed; the trim starts at the first rising CLK after release |
| DONE | output | high when trimmed | the code is frozen and the comparator's clock is stopped |

RST_N must stay low for at least 100 us after VDD, IBIAS, REF and the light are steady. The
V_R low-pass is bypassed only while reset is low, so a shorter reset after a change of light
would trim against a V_R that has not settled. The trim takes 15 clock cycles from release.

## 3. Results

The table below was typed out by `scripts/results_table.py` from a whole `signoff run
signoff/slavant.toml` of commit d72e9bb ("run d72e9bb"), on this machine with eight cores in 21
minutes. Every bench that uses the adaptive core simulates its Magic-extracted netlist (wiring
capacitance); the other blocks have no layout and are simulated as schematics, so signoff labels
each row "schematic". Each value is the worst over that corner's runs, mismatch samples included
where the row has them (10 for the trim, level and clock-start rows, 30 for the comparator, whose
figure is the worse bound of mean +/- 3 sigma). A dash marks a corner that the row does not use or
a run that gave no value. The model and flow rows have no bench yet and are left out. A row not met
at some corner stands in `signoff/pending` with its reason.

| row | limit | unit | tt | ss_cold | ff_hot | netlist | run |
|---|---|---|---|---|---|---|---|
| function_typical | 8 to 16 | mV | 14.32 | - | - | schematic | run d72e9bb |
| function | 8 to 16 | mV | 14.32 | 12.09 | 14.65 | schematic | run d72e9bb |
| amplitude_10n | 8 to 16 | mV | 10.84 | 8.3 | 12.09 | schematic | run d72e9bb |
| amplitude_100n | 8 to 16 | mV | 13.54 | 11.29 | 13.9 | schematic | run d72e9bb |
| amplitude_1u | 8 to 16 | mV | 14.28 | 12.03 | 14.6 | schematic | run d72e9bb |
| amplitude_10u | 8 to 16 | mV | 12.29 | 9.95 | 12.75 | schematic | run d72e9bb |
| amplitude_10n_stretch (stretch) | 9 to 13.5 | mV | 10.84 | 8.3 | 12.09 | schematic | run d72e9bb |
| amplitude_100n_stretch (stretch) | 9 to 13.5 | mV | 13.54 | 11.29 | 13.9 | schematic | run d72e9bb |
| amplitude_1u_stretch (stretch) | 9 to 13.5 | mV | 14.28 | 12.03 | 14.6 | schematic | run d72e9bb |
| amplitude_10u_stretch (stretch) | 9 to 13.5 | mV | 12.29 | 9.95 | 12.75 | schematic | run d72e9bb |
| trim_level | 0.85 to 0.95 | V | 0.8941 | 0.8795 | 0.8906 | schematic | run d72e9bb |
| trim_level_mismatch | 0.85 to 0.95 | V | 0.8807 | - | - | schematic | run d72e9bb |
| trim_cycles | <= 20 | cycles | 9 | 9 | 7 | schematic | run d72e9bb |
| dac_covers_low | <= 0.85 | V | 0.6984 | 0.68 | 0.703 | schematic | run d72e9bb |
| dac_covers_high | >= 0.95 | V | 0.9866 | 0.9951 | 0.9932 | schematic | run d72e9bb |
| unclipped_10n_mismatch | <= 500 | mV | 336.3 | - | - | schematic | run d72e9bb |
| unclipped_10u_mismatch | <= 500 | mV | 282.7 | - | - | schematic | run d72e9bb |
| comparator_offset | <= 25 | mV | 6.767 | 5.582 | 6.907 | schematic | run d72e9bb |
| unclipped_10n | <= 500 | mV | 144.2 | 164.6 | 84.99 | schematic | run d72e9bb |
| unclipped_100n | <= 500 | mV | 74.72 | 60.45 | 30.51 | schematic | run d72e9bb |
| unclipped_10u | <= 500 | mV | 221.3 | 202 | 140.4 | schematic | run d72e9bb |
| noise_10n | <= 0.3 | % | 0.1642 | 0.1774 | 0.159 | schematic | run d72e9bb |
| noise_10u | <= 0.3 | % | 0.1575 | 0.1674 | 0.1503 | schematic | run d72e9bb |
| noise_10n_stretch (stretch) | <= 0.15 | % | 0.1642 | 0.1774 | 0.159 | schematic | run d72e9bb |
| noise_10u_stretch (stretch) | <= 0.15 | % | 0.1575 | 0.1674 | 0.1503 | schematic | run d72e9bb |
| thd_10n | <= 3 | % | 1.238 | 1.343 | 1.182 | schematic | run d72e9bb |
| thd_100n | <= 3 | % | 1.256 | 1.274 | 1.258 | schematic | run d72e9bb |
| thd_1u | <= 3 | % | 1.319 | 1.347 | 1.315 | schematic | run d72e9bb |
| thd_10u | <= 3 | % | 1.529 | 1.687 | 1.463 | schematic | run d72e9bb |
| bandwidth_10n | >= 10 | kHz | 83.27 | 92.06 | 71.62 | schematic | run d72e9bb |
| phase_margin_10n | >= 45 | deg | 98.47 | 98.61 | 98.61 | schematic | run d72e9bb |
| phase_margin_10u | >= 45 | deg | 54.34 | 54.72 | 54.34 | schematic | run d72e9bb |
| loop_stability | >= 45 | deg | 54.34 | 54.72 | 54.34 | schematic | run d72e9bb |
| load_headroom | >= 0 | mV | 846.1 | 592.8 | 1120 | schematic | run d72e9bb |
| power | <= 340 | uW | 315.9 | - | - | schematic | run d72e9bb |
| logic_bench | <= 0 |  | 0 | - | - | configured | run d72e9bb |
| logic_reset | <= 0 |  | 0 | - | - | configured | run d72e9bb |
| retrim_level | 0.85 to 0.95 | V | 0.8941 | 0.8795 | 0.8907 | schematic | run d72e9bb |
| retrim_cycles | <= 20 | cycles | 9 | 9 | 7 | schematic | run d72e9bb |
| trim_clock_start | <= 1 | LSB | 0 | 0 | 0 | schematic | run d72e9bb |
| trim_clock_start_mismatch | <= 1 | LSB | 0 | - | - | schematic | run d72e9bb |
| trim_step_settling | <= 0.2 | LSB | 0.03605 | 0.0392 | 0.03227 | schematic | run d72e9bb |
| vr_pole_10n | 1 to 5 | Hz | 1.592 | 1.217 | 3.779 | schematic | run d72e9bb |
| vr_pole_1u | 1 to 5 | Hz | 1.608 | 1.228 | 3.767 | schematic | run d72e9bb |
| vr_pole_10u | 1 to 5 | Hz | 1.616 | 1.224 | 3.764 | schematic | run d72e9bb |
| stage_gm_10n | 75 to 125 | uS | 115.4 | 96.13 | 121.7 | schematic | run d72e9bb |
| stage_rout_10n | <= 200 | kOhm | 176.4 | 181.9 | 163.8 | schematic | run d72e9bb |
| stage_tau_10n | <= 0.45 | us | 0.3951 | 0.408 | 0.3571 | schematic | run d72e9bb |
| stage_load_margin_10n | >= 50 | mV | 515.7 | 356.2 | 852.2 | schematic | run d72e9bb |
| stage_triode_10n | <= 0.5 |  | 0.4732 | 0.3837 | 0.5614 | schematic | run d72e9bb |
| supply_ripple_10n | <= -30 | dB | -26.61 | -10.81 | -22.64 | schematic | run d72e9bb |
| stage_gm_100n | 75 to 125 | uS | 144 | 121.2 | 142 | schematic | run d72e9bb |
| stage_rout_100n | <= 200 | kOhm | 173.1 | 186.5 | 161.6 | schematic | run d72e9bb |
| stage_tau_100n | <= 0.45 | us | 0.3814 | 0.413 | 0.3539 | schematic | run d72e9bb |
| stage_load_margin_100n | >= 50 | mV | 707.6 | 559.9 | 789.1 | schematic | run d72e9bb |
| stage_triode_100n | <= 0.5 |  | 0.3318 | 0.2797 | 0.417 | schematic | run d72e9bb |
| supply_ripple_100n | <= -30 | dB | -20.01 | -7.126 | -20.47 | schematic | run d72e9bb |
| stage_gm_1u | 75 to 125 | uS | 167.1 | 141.1 | 166.1 | schematic | run d72e9bb |
| stage_rout_1u | <= 200 | kOhm | 169.8 | 182.2 | 158.5 | schematic | run d72e9bb |
| stage_tau_1u | <= 0.45 | us | 0.3757 | 0.4054 | 0.3487 | schematic | run d72e9bb |
| stage_load_margin_1u | >= 50 | mV | 653.7 | 508.1 | 771.8 | schematic | run d72e9bb |
| stage_triode_1u | <= 0.5 |  | 0.236 | 0.209 | 0.287 | schematic | run d72e9bb |
| supply_ripple_1u | <= -30 | dB | -18.57 | -6.677 | -19 | schematic | run d72e9bb |
| stage_gm_10u | 75 to 125 | uS | 183.2 | 155.6 | 185.3 | schematic | run d72e9bb |
| stage_rout_10u | <= 200 | kOhm | 163.9 | 167 | 156.4 | schematic | run d72e9bb |
| stage_tau_10u | <= 0.45 | us | 0.3773 | 0.3846 | 0.355 | schematic | run d72e9bb |
| stage_load_margin_10u | >= 50 | mV | 431.1 | 310.1 | 629.8 | schematic | run d72e9bb |
| stage_triode_10u | <= 0.5 |  | 0.1759 | 0.1623 | 0.204 | schematic | run d72e9bb |
| supply_ripple_10u | <= -30 | dB | -21.76 | -9.382 | -19.57 | schematic | run d72e9bb |
| vr_share_10n | 0.75 to 0.8 |  | 0.4387 | 0.1525 | 0.6589 | schematic | run d72e9bb |
| vr_share_1u | 0.75 to 0.8 |  | 0.7545 | 0.7354 | 0.8801 | schematic | run d72e9bb |
| vr_share_10u | 0.75 to 0.8 |  | 0.5584 | 0.5371 | 0.6895 | schematic | run d72e9bb |
| light_step_up | <= 350 | mV | 210.5 | 209.2 | 102.9 | schematic | run d72e9bb |
| light_step_down | <= 350 | mV | 248.6 | 420.3 | 123.5 | schematic | run d72e9bb |

The drawn core alone (`signoff run signoff/adaptive_core.toml`, same commit) ends SIGNOFF PASS:
zero DRC errors in KLayout's deck and Magic's rules, an LVS match, capacitance extraction, the
crossed-gates layout fault caught, and the core_gain row met at the three corners on the extracted
core.

## 4. Tools and commands

The project needs the sign-off command `signoff`, which runs the benches at each corner and holds
every figure to the specification's limits. Its last line is the verdict, and only SIGNOFF PASS is
signed off; SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. It also
needs ngspice 45 with d_cosim, Icarus Verilog, Magic, Netgen and KLayout, the sky130A kit under
`$PDK_ROOT`, Python 3.11 with NumPy, pytest, gdstk and Matplotlib (`requirements.txt`), and GNU make.

The whole circuit at typical (power-up from 0 V, reset, trim and 5 % contrast at 1 uA, then the
trim from the operating point), with its figures printed:

    make typical

The test command that CI runs (unit tests, then `signoff run` on every configuration in
`signoff/`):

    make test

`.ci/run` installs what it needs, builds from source (the trim logic's Icarus image and the
core's GDS), runs `make test` and prints each bench's time and the open items.

Each block's shortest bench at the eight crossings of supply, temperature and passives, outside
CI, with the figures written to `doc/crossings.md`:

    make crossings

## 5. Operation

### 5.1 Front end

M1 runs in deep weak inversion at about 10 uA, so IN sits near 0.4 V. The feedback device Mfb,
whose body is tied to its source in deep n-well, carries the photocurrent from VDD into IN, so FE
is IN plus Mfb's gate-source voltage, logarithmic in the light. A diode stack from FE to VSS that
copies M1 and Mfb sets the amplifier's gain: its conductance grows as the square root of the
photocurrent, so the loop gain is about 3.4 at 10 uA, where the input pole meets the FE pole, and
about 43 at 10 nA, where the two poles lie far apart.

### 5.2 Gain chain

The conditioning stage's input device runs in weak inversion at about 1.2 uA and hangs from the
rail VC through 140 kOhm of degeneration, 112 kOhm of res_high_po in series with a triode PMOS of
about 28 kOhm whose gate VDG a replica loop holds at the resistance of a res_high_po resistor. The
rail sits at the replica's FE plus the input's V_SG plus a drop d0 of 0.17 V, fixed in volts
because the design current is a voltage from REF over poly. The stage's gain is therefore a ratio
of poly resistors, 0.34 at 10 nA falling to 0.31 at 10 uA, and within 0.52 dB of its typical value
over the corners and crossings. The rail's current sources run in weak inversion from a diode of
their own, so that with under 0.2 V across them at 1.62 V and 0 C they still reject supply
ripple, and the follower after the stage takes its current through a cascode whose gate follows
VDD, so that CO does not move with the supply.

The adaptive stage runs at about 36 uA. Its load is a long low-threshold PMOS (L=8), and a
214 kOhm res_high_po resistor from OUT to VSS sets the output resistance (tau_OUT under 0.45 us
with 2 pF). Its degeneration is a V_R-gated triode device in parallel with a small fixed-gate
one, both in series with a low-threshold triode device, the last two gated by VF. The stage's
current is set by CO's level: a replica loop moves the conditioning follower's bias PF until the
half-scale replica stage's load carries its target, so CO follows the NMOS input's threshold
rather than the PMOS follower's. A second loop moves VF until the replica's degeneration at the
trim point equals a poly resistance scaled by IBIAS currents, as R_out is. With the current and
the degeneration held, the gain at 1 uA stays within about 1 dB over the corners, and the split of
VF between a series and a parallel device keeps the V_R path's share of the DC cancellation from
following temperature: the series device alone made the share grow with temperature, the
parallel one alone made it fall. Above the V_R low-pass pole V_R holds still, so the signal sees
the full gain; below it the chain cancels part of its own DC change. The low-pass is two pairs of
weak-inversion pass devices, PMOS and NMOS, on a 24 pF MIM capacitor; each pair's gate follows
the unfiltered node through a diode biased from IBIAS, so the pair carries no DC and its current
grows with a step in either direction: V_R settles as its pole and never slews. A switch bypasses it while RSTB is low.

### 5.3 Replica and trim

The replica's front end runs at a quarter of the main finger count with 250 nA from IBIAS as its
photocurrent, so its FE lies within 0.5 mV of the main FE at 1 uA. Its conditioning stage runs at
the main scale on its own rail, gate and follower bias, its adaptive stage at half the main
finger count, and its V_R generator is the transfer unit alone. The rail servo holds the replica
conditioning stage at its design current, the VDG servo holds a replica triode device at the
resistance of poly, the PL servo holds the replica output at REF (through 200 kOhm and 5 pF, so
that the comparator's kickback does not move PL), the PF servo holds the replica stage's current
and the VF servo its degeneration. The main chain takes VC, VDG, PL, PF and VF through
pseudo-resistor low-passes outside the loops, so the replica's and the servos' noise does not
reach it; the capacitors of PL and PF go to VDD, so those gates follow the supply. Each low-pass
is bypassed by a transmission gate while RSTB is low, and the five loops settle one after another
inside a 100 us reset at every corner. Eight always-on DAC unit cells feed the replica output,
half the main DAC's code-16 current for a stage of half the width, so the main output sits at REF
at mid-code and the trim can move it both ways.

The search starts from code 16 and takes three clock cycles a bit: the code changes on a rising
CLK, the comparator decides on the following falling CLK, and the decision is taken on the next
rising CLK. The comparator's clock is gated off in reset and after DONE, so the trim is the same
whether CLK runs during reset or starts at the release.

## 6. Open items

The list of rows not yet met, and of parts not yet built, is `signoff/pending`; CI prints it. The
design review's findings and their states are in `doc/design_review.rst`, and each failure met in
simulation, with its cause and fix, is in `doc/failures.md`.
