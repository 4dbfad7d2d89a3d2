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
the chain at quarter scale, biased at the trim point, sets two gate voltages through two servos.

    IN --> front_end --FE--> conditioning --CO--> adaptive_gain --+--> OUT
              |                  ^ VDG               ^ VR   ^ PL  |
              +------FE------> vr_generator ---------+      |     +-- trim_dac <-- D[4:0]
                               (low-pass, bypassed in reset)|
    IBIAS --> bias --> reference (replica at 1 uA, quarter scale) --> servos --> VDG, PL
    REF --> comparator(OUT, REF) --CMP--> trim_logic (search in d_cosim) --> D[4:0], DONE

| block | file | what it is |
|---|---|---|
| bias | analog/bias.spice | NMOS and PMOS bias rails from IBIAS, and the replica's 250 nA photocurrent |
| front end | analog/front_end.spice | NMOS common source M1, PMOS current-source load, diode shunt stack, NMOS feedback device Mfb |
| conditioning | analog/conditioning.spice | PMOS common source with triode PMOS degeneration (gate VDG), PMOS follower |
| adaptive gain | analog/adaptive_gain.spice | NMOS common source, PMOS load (gate PL), triode degeneration on VR beside a fixed-gate device |
| V_R generator | analog/vr_generator.spice | two inverter-based transfer stages with a segment source, weak-inversion low-pass on 25 pF |
| servo | analog/servo.spice | symmetrical OTA, about 2 uA |
| reference | analog/reference.spice | quarter-scale replica chain, four always-on DAC units, VDG and PL servos |
| adaptive core | analog/adaptive_core.spice | the main adaptive stage and V_R generator (the block to be drawn) |
| trim DAC | analog/trim_dac.spice | 31 switched PMOS unit cells of analog/dac_unit.spice, typed out by scripts/trim_dac_netlist.py |
| comparator | analog/comparator.spice | StrongARM latch with a NAND SR latch |
| trim logic | analog/trim_logic.spice | rtl/trim_sar.sv in d_cosim, sky130_fd_sc_hd buffers and a dlclkp clock gate |
| top | analog/slavant.spice | instances only |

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

The table below was typed out by `scripts/results_table.py` from one whole `signoff run
signoff/slavant.toml` (named in the run column). Every figure is from the schematic: no block is
drawn yet. Each value is the worst over that corner's runs, mismatch samples included where the
row has them. A row not met at some corner stands in `signoff/pending` with its reason.

RESULTS_TABLE

## 4. Tools and commands

The project needs the sign-off command `signoff`, which runs the benches at each corner and holds
every figure to the specification's limits. Its last line is the verdict, and only SIGNOFF PASS is
signed off; SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. It also
needs ngspice 45 with d_cosim, Icarus Verilog, the sky130A kit under `$PDK_ROOT`, Python 3.11 with
NumPy and pytest (`requirements.txt`), and GNU make.

The whole circuit at typical (power-up from 0 V, reset, trim and 5 % contrast at 1 uA, then the
trim from the operating point), with its figures printed:

    make typical

The test command that CI runs (unit tests, then `signoff run` on every configuration in
`signoff/`):

    make test

`.ci/run` installs what it needs, builds from source, runs `make test` and prints each bench's time
and the open items.

## 5. Operation

### 5.1 Front end

M1 runs in deep weak inversion at about 10 uA, so IN sits near 0.4 V. The feedback device Mfb,
whose body is tied to its source in deep n-well, carries the photocurrent from VDD into IN, so FE
is IN plus Mfb's gate-source voltage, logarithmic in the light. A diode stack from FE to VSS that
copies M1 and Mfb sets the amplifier's gain: its conductance grows as the square root of the
photocurrent, so the loop gain is about 3.4 at 10 uA, where the input pole meets the FE pole, and
about 43 at 10 nA, where the two poles lie far apart.

### 5.2 Gain chain

The conditioning stage's gain falls as FE rises, and the adaptive stage's gain rises with V_R,
which follows FE's DC level through the V_R generator. Above the V_R low-pass pole (4 to 8 Hz) V_R
holds still, so the signal sees the full gain; below it the chain cancels part of its own DC
change. The low-pass is a weak-inversion PMOS that carries no DC, on a 25 pF MIM capacitor, and a
switch bypasses it while RSTB is low.

### 5.3 Replica and trim

The replica runs at a quarter of the main widths and currents with IBIAS's 250 nA as its
photocurrent, which matches the main chain at 1 uA. One servo sets VDG so that the replica
conditioning stage carries its design current, and the other sets PL so that the replica output
sits at REF. Four always-on DAC unit cells feed the replica output, a quarter of the main DAC's
code-16 current, so the main output sits at REF at mid-code and the trim can move it both ways.
The search starts from code 16 and takes three clock cycles a bit: the code changes on a rising
CLK, the comparator decides on the following falling CLK, and the decision is taken on the next
rising CLK.

## 6. Open items

The list of rows not yet met, and of parts not yet built, is `signoff/pending`; CI prints it. The
design review's findings and their states are in `doc/design_review.rst`, and each failure met in
simulation, with its cause and fix, is in `doc/failures.md`.
