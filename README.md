# Slavant

Slavant is a self-calibrating photocurrent front end for an ambient-light sensor on SKY130. It
takes a photodiode current of 10 nA to 10 uA and gives an output centred near 0.9 V for the chip's
ADC, whose swing for 5 % optical contrast is held between 8 and 16 mV peak over that range at the
three named corners with nominal devices. At 1.98 V and 70 C with typical or slow devices it
reaches 16.04 to 16.14 mV at 1 and 1.5 uA (contrast bench, run eaeede8; signoff/pending). The trim
sets the output level only, not the gain, so with device mismatch the swing leaves that window in
some samples: below 8 mV at 10 nA at tt and ss_cold, above 16 mV at 1 uA at tt and ff_hot, in
transistor runs with each sample trimmed at 1 uA. No run that the project keeps measures the swing
under mismatch. Gain that tracks the input's DC level comes from triode degeneration gated by V_R,
a voltage that follows the front end's DC level. At power-up a successive-approximation search
trims the output level with a 5-bit current DAC. The supply is 1.62 to 1.98 V and the temperature 0
to 70 C.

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
| adaptive gain | analog/adaptive_gain.spice | NMOS common source with a low-Vt cascode (gate CO, body on its source in deep n-well), PMOS load (gate PL), triode degeneration on VR beside a fixed-gate device, both in series with a low-Vt device (both gated by VF), 174 kOhm poly to VSS; single fingers typed out by scripts/core_netlist.py, with a half-scale copy for the replica |
| V_R generator | analog/vr_generator.spice | transfer unit (two inverter-based stages with a segment source) and a pseudo-resistor low-pass on 24 pF; typed out by scripts/core_netlist.py |
| servo | analog/servo.spice | symmetrical OTA, about 2 uA; a length multiplier lm for the VF servo |
| ptat | analog/ptat.spice | a current REF over res_high_po (1 uA at tt) that sets the stage's current and the VF target diode's, and the VF target ST: a Delta V_GS at a density ratio of 10 in weak inversion less a fixed poly drop |
| reference | analog/reference.spice | replica chain at the trim point (stage at half scale, 8 always-on DAC units), the VC rail and VDG loops (vc_rail), the PL, PF and VF servos and the low-passes to the main chain |
| adaptive core | analog/adaptive_core.spice | the main adaptive stage and V_R generator, drawn by layout/adaptive_core.py |
| trim DAC | analog/trim_dac.spice | 31 steered PMOS unit cells of analog/dac_unit.spice (the current goes to OUT or to VSS, so the source never turns off), typed out by scripts/trim_dac_netlist.py |
| comparator | analog/comparator.spice | StrongARM latch with a NAND SR latch |
| trim logic | analog/trim_logic.spice | rtl/trim_sar.sv in d_cosim, sky130_fd_sc_hd buffers and a dlclkp clock gate |
| top | analog/slavant.spice | instances only |

The adaptive core is drawn with gdstk (doc/adaptive_core.png; 269.8 by 160.7 um, 43368 um2, as
`make layout` prints it). The script reads every device's size and nets from the netlists. Its
VR-gated and fixed-gate degeneration fingers stand in three common-centroid columns with dummies
at the ends, their drain and source straps local on 3 um metal2 (2.60 and 2.66 Ohm, printed by the
script); the cascode stands in its own isolated p-well in deep n-well; the 24 pF capacitor is 25
MIM units of 21.85 um with the load and R_out's resistor above it. OUT and VR do not run side by
side anywhere without VSS between them. Magic counts part of the MIM's own plates as wiring: the
capacitor alone (`python layout/adaptive_core.py --capacitor`, extracted once through the kit's
set-up, outside CI) gives 1105.7 fF between VR and VSS, 4.6 % of the array's 24.3 pF, and the
extraction of the whole core 1220.2 fF of its 2596.9 fF of wiring capacitance between VR and VSS
(signoff/adaptive_core.toml of this revision). The sign-off's extraction still adds it, so benches see VR's capacitance
about 5 % high (`signoff/pending`, extraction_mim_plates). `signoff/adaptive_core.toml` holds its DRC, LVS and capacitance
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
signoff/slavant.toml` of commit a619d51 ("run a619d51"), the `.ci/run` of a fresh clone with an
empty HOME on this machine with eight cores, whose `make test` took 14.4 minutes. Every bench that uses the adaptive core simulates its Magic-extracted netlist (wiring
capacitance), and its rows read "extracted core, other blocks schematic"; the other blocks have no
layout and are simulated as schematics, so a row whose bench has no adaptive core reads
"schematic". Each value is the worst over that corner's runs, mismatch samples included
where the row has them (10 for the trim, level and clock-start rows, 30 for the comparator, whose
figure is the worse bound of mean +/- 3 sigma). A dash marks a corner that the row does not use or
a run that gave no value. The model and flow rows have no bench yet and are left out. A row not met
at some corner stands in `signoff/pending` with its reason. The rows amplitude_hot_hv_* came after
this run and are not in the table: the contrast bench at tt and at ss with high resistors and
capacitors, each at 1.98 V and 70 C, reads 11.10 / 14.27 / 16.04 / 16.08 / 14.71 mV and 10.97 /
14.35 / 16.10 / 16.14 / 14.73 mV at 10 nA, 100 nA, 1 uA, 1.5 uA and 10 uA (extracted core, other
blocks schematic; run eaeede8).

| row | limit | unit | tt | ss_cold | ff_hot | netlist | run |
|---|---|---|---|---|---|---|---|
| function_typical | 8 to 16 | mV | 14.46 | - | - | extracted core, other blocks schematic | run a619d51 |
| function | 8 to 16 | mV | 14.46 | 12.28 | 15.75 | extracted core, other blocks schematic | run a619d51 |
| amplitude_10n | 8 to 16 | mV | 10.27 | 8.61 | 11.23 | extracted core, other blocks schematic | run a619d51 |
| amplitude_100n | 8 to 16 | mV | 13.23 | 11.16 | 13.95 | extracted core, other blocks schematic | run a619d51 |
| amplitude_1u | 8 to 16 | mV | 14.45 | 12.27 | 15.64 | extracted core, other blocks schematic | run a619d51 |
| amplitude_10u | 8 to 16 | mV | 12.86 | 10.14 | 14.39 | extracted core, other blocks schematic | run a619d51 |
| amplitude_10n_stretch (stretch) | 9 to 13.5 | mV | 10.27 | 8.61 | 11.23 | extracted core, other blocks schematic | run a619d51 |
| amplitude_100n_stretch (stretch) | 9 to 13.5 | mV | 13.23 | 11.16 | 13.95 | extracted core, other blocks schematic | run a619d51 |
| amplitude_1u_stretch (stretch) | 9 to 13.5 | mV | 14.45 | 12.27 | 15.64 | extracted core, other blocks schematic | run a619d51 |
| amplitude_10u_stretch (stretch) | 9 to 13.5 | mV | 12.86 | 10.14 | 14.39 | extracted core, other blocks schematic | run a619d51 |
| trim_level | 0.85 to 0.95 | V | 0.8915 | 0.8802 | 0.8855 | extracted core, other blocks schematic | run a619d51 |
| trim_level_mismatch | 0.85 to 0.95 | V | 0.876 | - | - | extracted core, other blocks schematic | run a619d51 |
| trim_cycles | <= 20 | cycles | 9 | 10 | 9 | extracted core, other blocks schematic | run a619d51 |
| dac_covers_low | <= 0.85 | V | 0.7115 | 0.6907 | 0.7339 | extracted core, other blocks schematic | run a619d51 |
| dac_covers_high | >= 0.95 | V | 1.012 | 1.038 | 1.006 | extracted core, other blocks schematic | run a619d51 |
| unclipped_10n_mismatch | <= 500 | mV | 234.1 | - | - | extracted core, other blocks schematic | run a619d51 |
| unclipped_10u_mismatch | <= 500 | mV | 410.9 | - | - | extracted core, other blocks schematic | run a619d51 |
| comparator_offset | <= 25 | mV | 6.767 | 5.582 | 6.907 | schematic | run a619d51 |
| unclipped_10n | <= 500 | mV | 50.36 | 241 | 16.9 | extracted core, other blocks schematic | run a619d51 |
| unclipped_100n | <= 500 | mV | 167.7 | 240.9 | 31.9 | extracted core, other blocks schematic | run a619d51 |
| unclipped_10u | <= 500 | mV | 334 | 335.6 | 211.8 | extracted core, other blocks schematic | run a619d51 |
| noise_10n | <= 0.3 | % | 0.1556 | 0.1688 | 0.1492 | extracted core, other blocks schematic | run a619d51 |
| noise_10u | <= 0.3 | % | 0.1308 | 0.1414 | 0.1213 | extracted core, other blocks schematic | run a619d51 |
| noise_10n_stretch (stretch) | <= 0.15 | % | 0.1556 | 0.1688 | 0.1492 | extracted core, other blocks schematic | run a619d51 |
| noise_10u_stretch (stretch) | <= 0.15 | % | 0.1308 | 0.1414 | 0.1213 | extracted core, other blocks schematic | run a619d51 |
| thd_10n | <= 3 | % | 1.174 | 1.135 | 1.19 | extracted core, other blocks schematic | run a619d51 |
| thd_100n | <= 3 | % | 1.25 | 1.223 | 1.262 | extracted core, other blocks schematic | run a619d51 |
| thd_1u | <= 3 | % | 1.308 | 1.293 | 1.318 | extracted core, other blocks schematic | run a619d51 |
| thd_10u | <= 3 | % | 1.501 | 1.764 | 1.443 | extracted core, other blocks schematic | run a619d51 |
| bandwidth_10n | >= 10 | kHz | 83.96 | 92.48 | 71.86 | extracted core, other blocks schematic | run a619d51 |
| phase_margin_10n | >= 45 | deg | 98.4 | 98.53 | 98.56 | schematic | run a619d51 |
| phase_margin_10u | >= 45 | deg | 54.76 | 55.17 | 54.77 | schematic | run a619d51 |
| loop_stability | >= 45 | deg | 54.76 | 49.84 | 54.77 | schematic | run a619d51 |
| load_headroom | >= 0 | mV | 846.1 | 592.8 | 1120 | schematic | run a619d51 |
| power | <= 340 | uW | 334.5 | - | - | extracted core, other blocks schematic | run a619d51 |
| logic_bench | <= 0 |  | 0 | - | - | configured | run a619d51 |
| logic_reset | <= 0 |  | 0 | - | - | configured | run a619d51 |
| retrim_level | 0.85 to 0.95 | V | 0.8916 | 0.8802 | 0.8855 | extracted core, other blocks schematic | run a619d51 |
| retrim_cycles | <= 20 | cycles | 9 | 10 | 9 | extracted core, other blocks schematic | run a619d51 |
| trim_clock_start | <= 1 | LSB | 0 | 0 | 0 | extracted core, other blocks schematic | run a619d51 |
| trim_clock_start_mismatch | <= 1 | LSB | 0 | - | - | extracted core, other blocks schematic | run a619d51 |
| trim_step_settling | <= 0.2 | LSB | 0.03555 | 0.0407 | 0.03262 | extracted core, other blocks schematic | run a619d51 |
| hold_drift | <= 10 | mV | 0.3709 | 0.3254 | 0.4543 | extracted core, other blocks schematic | run a619d51 |
| ptat_startup | <= 1 | mV | 2e-05 | 1.388e-14 | 1.388e-14 | schematic | run a619d51 |
| ptat_supply | <= 6.7 | uA | 5.484 | 4.657 | 6.476 | schematic | run a619d51 |
| servo_range | >= 100 | mV | 533.4 | 649.2 | 376.2 | schematic | run a619d51 |
| servo_dc_gain | >= 10 |  | 17.76 | 20.09 | 13.09 | schematic | run a619d51 |
| vr_pole_10n | 1 to 5 | Hz | 2.115 | 1.771 | 4.161 | extracted core, other blocks schematic | run a619d51 |
| vr_pole_1u | 1 to 5 | Hz | 2.132 | 1.779 | 4.145 | extracted core, other blocks schematic | run a619d51 |
| vr_pole_10u | 1 to 5 | Hz | 2.14 | 1.772 | 4.143 | extracted core, other blocks schematic | run a619d51 |
| stage_gm_10n | 75 to 125 | uS | 115.8 | 100.1 | 121.2 | extracted core, other blocks schematic | run a619d51 |
| stage_rds_load | >= 10 |  | 9.052 | 4.955 | 13.47 | extracted core, other blocks schematic | run a619d51 |
| stage_rds_input | >= 10 |  | 32.83 | 30.45 | 34.43 | extracted core, other blocks schematic | run a619d51 |
| stage_rout_10n | <= 200 | kOhm | 158.8 | 171.4 | 145.1 | extracted core, other blocks schematic | run a619d51 |
| stage_tau_10n | <= 0.45 | us | 0.3554 | 0.3895 | 0.3261 | extracted core, other blocks schematic | run a619d51 |
| stage_load_margin_10n | >= 50 | mV | 712 | 769.6 | 782.6 | extracted core, other blocks schematic | run a619d51 |
| stage_triode_10n | <= 0.5 |  | 0.3852 | 0.2586 | 0.5358 | extracted core, other blocks schematic | run a619d51 |
| supply_ripple_10n | <= -30 | dB | -31.01 | -14.54 | -32.03 | extracted core, other blocks schematic | run a619d51 |
| stage_gm_100n | 75 to 125 | uS | 145.3 | 124.5 | 148.9 | extracted core, other blocks schematic | run a619d51 |
| stage_rout_100n | <= 200 | kOhm | 158.8 | 171 | 144.9 | extracted core, other blocks schematic | run a619d51 |
| stage_tau_100n | <= 0.45 | us | 0.3593 | 0.3944 | 0.3262 | extracted core, other blocks schematic | run a619d51 |
| stage_load_margin_100n | >= 50 | mV | 832.6 | 768.9 | 806.4 | extracted core, other blocks schematic | run a619d51 |
| stage_triode_100n | <= 0.5 |  | 0.2627 | 0.1857 | 0.3853 | extracted core, other blocks schematic | run a619d51 |
| supply_ripple_100n | <= -30 | dB | -48.53 | -12.77 | -42.38 | extracted core, other blocks schematic | run a619d51 |
| stage_gm_1u | 75 to 125 | uS | 167.9 | 143.6 | 178.7 | extracted core, other blocks schematic | run a619d51 |
| stage_rout_1u | <= 200 | kOhm | 158.1 | 169.6 | 144.6 | extracted core, other blocks schematic | run a619d51 |
| stage_tau_1u | <= 0.45 | us | 0.3613 | 0.3953 | 0.3284 | extracted core, other blocks schematic | run a619d51 |
| stage_load_margin_1u | >= 50 | mV | 685 | 548 | 803 | extracted core, other blocks schematic | run a619d51 |
| stage_triode_1u | <= 0.5 |  | 0.1805 | 0.1351 | 0.255 | extracted core, other blocks schematic | run a619d51 |
| supply_ripple_1u | <= -30 | dB | -66.2 | -12.47 | -60.87 | extracted core, other blocks schematic | run a619d51 |
| stage_gm_10u | 75 to 125 | uS | 182.4 | 156.5 | 200 | extracted core, other blocks schematic | run a619d51 |
| stage_rout_10u | <= 200 | kOhm | 151.8 | 146.4 | 143.3 | extracted core, other blocks schematic | run a619d51 |
| stage_tau_10u | <= 0.45 | us | 0.365 | 0.363 | 0.3369 | extracted core, other blocks schematic | run a619d51 |
| stage_load_margin_10u | >= 50 | mV | 360.3 | 213.6 | 594.7 | extracted core, other blocks schematic | run a619d51 |
| stage_triode_10u | <= 0.5 |  | 0.1293 | 0.1011 | 0.1736 | extracted core, other blocks schematic | run a619d51 |
| supply_ripple_10u | <= -30 | dB | -26.13 | -24.53 | -35.98 | extracted core, other blocks schematic | run a619d51 |
| vr_share_10n | 0.75 to 0.8 |  | 1.486 | 1.307 | 0.8293 | extracted core, other blocks schematic | run a619d51 |
| vr_share_1u | 0.75 to 0.8 |  | 0.6093 | 0.4698 | 0.845 | extracted core, other blocks schematic | run a619d51 |
| vr_share_10u | 0.75 to 0.8 |  | 0.409 | 0.312 | 0.5866 | extracted core, other blocks schematic | run a619d51 |
| light_step_up | <= 350 | mV | 346.3 | 348.2 | 227.2 | extracted core, other blocks schematic | run a619d51 |
| light_step_down | <= 350 | mV | 263.3 | 533.3 | 30.26 | extracted core, other blocks schematic | run a619d51 |

The drawn core alone (`signoff run signoff/adaptive_core.toml`, same commit) ends SIGNOFF PASS:
zero DRC errors in KLayout's deck and Magic's rules, an LVS match, capacitance extraction, the
crossed-gates layout fault caught, and the core_gain row met at the three corners on the extracted
core.

## 4. Tools and commands

The project needs the sign-off command `signoff`, which runs the benches at each corner and holds
every figure to the specification's limits. Its last line is the verdict, and only SIGNOFF PASS is
signed off; SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. It also
needs ngspice 45 with d_cosim, Icarus Verilog, Magic, Netgen and KLayout, the sky130A kit under
`$PDK_ROOT`, Python 3.11 with its venv module, and GNU make. The Python packages (NumPy, pytest,
gdstk and Matplotlib, at the versions pinned in `requirements.txt`) are installed by make itself,
on first use, into a virtual environment under `build/venv`, which every target and bench script
runs from and `make clean` keeps; the machine's own Python needs none of them.

The whole circuit at typical (power-up from 0 V, reset, trim and 5 % contrast at 1 uA, then the
trim from the operating point), with its figures printed:

    make typical

The test command that CI runs (unit tests, then `signoff run` on every configuration in
`signoff/`):

    make test

`.ci/run` installs what it needs, builds from source (the trim logic's Icarus image and the
core's GDS), runs `make test` and prints each bench's time and the open items.

Each block's shortest bench at the ten crossings of supply, temperature and passives, outside
CI, with the figures written to `doc/crossings.md` (now from run 983d60f, before the two crossings
at 1.98 V and 70 C, tt_hot_hv and ss_hot_hv, were added; CI runs the contrast bench at both as the
rows amplitude_hot_hv_*):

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

The adaptive stage runs at about 36 uA. Its input is cascoded by a low-threshold device whose
gate is CO and whose body is its source, so the input's r_ds no longer shunts R_out; its load is a
long low-threshold PMOS (28 fingers of 8/8), and a 174 kOhm res_high_po resistor from OUT to VSS
sets the output resistance (tau_OUT under 0.45 us with 2 pF). Its degeneration is a V_R-gated triode device in parallel with a small fixed-gate
one, both in series with a low-threshold triode device, the last two gated by VF. The stage's
current is set by CO's level: a replica loop moves the conditioning follower's bias PF until the
half-scale replica stage's load carries its target, a current REF over res_high_po from the ptat
block (flat in temperature, following the sheet resistance), so CO follows the NMOS input's
threshold rather than the PMOS follower's. A second loop moves VF until the replica's
degeneration at the trim point drops the ptat block's target ST (89 mV at tt, rising with
temperature) at that current, so the degeneration follows the sheet resistance, as R_out does,
and rises with temperature where FE's signal does. With the current and the degeneration held,
every servo regulates at the corners and crossings (at least 374 mV from either rail, DC loop
gain at least 12.3, margin at least 49.8 degrees; loop bench, run a619d51 and the crossings of 983d60f), and the split of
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
inside a 100 us reset at every corner. Every junction on a held node sits in a well on its driven
side, so it sees no bias; the hold bench takes each held node's leakage and capacitance from
operating points and gives OUT's drift over 1 s as at most 0.45 mV at the three corners (run
a619d51). Eight always-on DAC unit cells feed the replica output,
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
