# hacdietempsense

hacdietempsense is a duty-cycled die-temperature sensor channel for a low-power radio transceiver on IHP SG13G2. Between bursts, firmware enables it, the channel runs one read of about 30 us, and the radio's ADC samples a differential output voltage from which the die temperature follows after one PTAT gain trim at 27 C. Two diode-connected npn13G2 groups are switched in opposite phase between 2 and 34 uA (17:1) by an 18-unit PMOS current array whose low unit rotates every sample and every read. A chopped, fully differential switched-capacitor integrator (CIN = 5 CF) sums four dVbe steps, and offset-subtraction capacitors centre the output. A SystemVerilog sequencer at 4 MHz drives power-up, auto-zero, chopping and rotation through level shifters from a 1.2 V logic supply.

The project needs `signoff`, the sign-off command installed on the build machine (`signoff help`). `make test` runs it on every configuration in `signoff/`. Only a last line of SIGNOFF PASS is signed off. While any row or part stands in `signoff/pending`, its last line is SIGNOFF OPEN at best.

## 1. Block diagram

The channel is built from six leaf blocks, one SPICE file each under `circuits/`, with the channel top `tempsense_core` and the co-simulation wrapper around them.

```
 vdd_logic                vdd (3.0 to 3.6 V)
    |                        |
 +--+--------------+   +-----+----------------+      +------------------------+
 | sequencer       |   | bias                 |      | array                  |
 | (d_cosim)       |   | beta multiplier,     |----->| 18 cascoded 2 uA units |
 | 26 lines        |   | start-up, vcm        |iarray| gate-line buffer,      |
 +--+--------------+   +--+-----------+-------+      | steering pairs         |
    | sg13g2_buf_2        | iamp      | vcm          +----+-------------+-----+
 +--+--------------+      |           |                q1 |             | q2
 | level_shifter   |      |           |              +----+-------------+-----+
 | x 26            |      |           |              | npn_pair, 2 x 4 npn13G2|
 +--+--------------+      |           |              +----+-------------+-----+
    | switch lines        v           v                   |             |
    +-----------> +-------------------------------------------------------+
                  | sc_network: CIN 20 pF, COFF 1.2 pF, CF 4 pF each side |
                  +--------------+------------------------+---------------+
                                 | sump, sumn             ^ CF
                  +--------------v------------------------+---------------+
                  | amplifier: two stages, Miller, CMFB, two choppers,    |
                  | auto-zero switches                                    |---> outp, outn
                  +-------------------------------------------------------+
```

## 2. Results

The table below gives every row of the specification with its figure and the bench that made it. Every figure comes from the schematic, since no block is drawn yet. The figures are those of the `signoff run` that `make test` made on a clean clone of this tree, which also leaves its table in `build/signoff/tempsense/spec/table.md`. The same figures came out of the single-bench runs (`signoff sim signoff/tempsense.toml BENCH --corner CORNER`) made while the channel was built.

| Row | Limit | tt | slow_cold | fast_hot | Run |
|---|---|---|---|---|---|
| Error after 27 C trim (function_tt, error_trimmed) | within 1.0 C | 0.80 C | 0.75 C | 0.83 C | transfer |
| Error after 27 C trim, stretch | within 0.5 C | 0.80 C | 0.75 C | 0.83 C | transfer, unmet |
| Slope before trim | 4.785 to 4.981 mV/K | 5.245 | 5.243 | 5.245 | transfer, unmet (DR-1) |
| Residual offset, referred to one dVbe | mean + 3 sigma within 50 uV | -9.6 uV | | | offset, 30 mismatch samples |
| Wake-up to output settled within 0.25 C | 40 us | 30.05 us | 30.05 us | | wakeup |
| Active current from vdd | 350 uA | 218.5 uA | (166.0 uA) | | wakeup |
| Power-down current from vdd | 1 uA | | | 0.016 uA at 3.0 V, 0.023 uA at 3.6 V | powerdown |
| Power-down current from vdd_logic, reported | | | | 0.30 uA | powerdown |
| Largest npn junction voltage | 1.5 V | 0.76 V | 0.83 V | | wakeup |
| Phase margin, auto-zero | 55 deg | 66.3 | 67.9 | 64.4 | stability |
| Phase margin, transfer | 55 deg | 98.6 | 99.2 | 98.0 | stability |
| Phase margin, common-mode loop | 50 deg | 77.4 | 78.0 | 76.6 | stability |
| Bias start-up to 90 % current | 10 us | 0.30 us | 0.36 us | 0.29 us | startup |
| Noise per conversion, estimate from .noise | 0.05 C rms | 0.093 C | | | noise, unmet (stretch) |
| Sequencer testbench failures | 0 | 0 | | | logic (Icarus) |
| Unknown outputs after reset | 0 | 0 | | | logic (Icarus) |
| Model agreement, model sweep | 0.2 C, 1.0 C | | | | not built |
| Sequencer flow slack, DRC, antennas | 0 | | | | not built |

The rows below come from the design review record and are held by `signoff/tempsense.toml` as the project's own.

| Row | Limit | tt | slow_cold | fast_hot | Run |
|---|---|---|---|---|---|
| Unit current within 0.1 % after enable (R2-1) | 11 us | 5.92 us | 6.83 us | 5.18 us | startup |
| Phase margin in hold with the ADC load (R2-2) | 55 deg | 79.9 | 81.6 | 78.2 | stability |
| CIN current from vcm drift at a sampling edge (DR-2) | 5 nA | 0.015 nA | 0.055 nA | | wakeup |
| Output at valid against its settled value (DR-8) | 0.25 C | 0.000 C | 0.000 C | | wakeup |

The slow_cold column of the wake-up bench is the run that DR-3 asks for, with the slowest bias start. The active-current row applies at typical only, so its slow_cold figure, printed by the same run, is given in parentheses.

## 3. Ports

The channel has the following ports. Inputs from the bench reach the channel through 1 kOhm.

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V | analog supply and ground |
| vdd_logic | supply | 1.08 to 1.32 V | sequencer and level-shifter inputs |
| clk | input | vdd_logic | 4 MHz sequencer clock |
| rst_n | input | vdd_logic | sequencer reset, low active, clears the unit pointer |
| enable | input | vdd_logic | high starts a read; low powers the analog part down at once |
| hold | input | vdd_logic | test mode: steering and offset references frozen, every other phase runs |
| vref | input | 1.200 V | offset-subtraction reference |
| outp, outn | output | vcm plus or minus 0.4 V | differential output, valid while valid is high; ADC sampling load at most 2 pF a side, acquisition time at least 0.5 us |
| valid | output | vdd_logic | output valid until enable falls |

The acquisition time follows from the hold-state loop, which crosses over at 5.3 MHz with 78 degrees of margin at worst (stability bench), so a sampling kick settles to 1e-4 within about 0.3 us. No transient with a switched ADC load has been run.

## 4. Operation

A read starts on the third clock edge after enable rises (two synchroniser stages), and every phase counts 250 ns cycles from there. Every switch change is break-before-make with one cycle of gap.

| Phase | Cycles | Ends at | Action |
|---|---|---|---|
| power-up | 32 | 8 us | bias starts, nine units to each npn, all plates on vcm, amplifier in unity gain |
| auto-zero | 16 | 12 us | offset stored on CF, steering to the sample 1 state (unit p low on q1) |
| sample 1 | 16 | 16 us | CIN right plates on vcm |
| transfer 1 | 16 | 20 us | CIN to the summing nodes, then q1 high and q2 low on unit p+1, COFF references switched, chopper A |
| sample 2 | 16 | 24 us | CIN right plates on vcm, q2 low moves to unit p+3, chopper B |
| transfer 2 | 16 | 28 us | CIN crossed to the summing nodes, then q1 low on unit p+2 and q2 high, COFF references switched back |
| hold | until enable falls | | CIN on vcm, chopper back to A, valid from 29.5 us, pointer p advanced by 4 modulo 18 |

The output is Vout = outp - outn = 20 dVbe - Voff, with Voff = 4 (COFF/CF) Vref = 1.44 V. The temperature is read as

    T = G (Vout + V0) - 273.15 C,   G = 300.15 / (Vout(27 C) + V0)

where G is trimmed once per part from a read at 27 C. V0 = Voff + 68.9 mV, a constant of the design taken from the npn bench (section 5), which balances the npn's curvature over -40 to 85 C. The readout is coded in `benches/readout.py`.

## 5. npn pair

Each side of the pair is four separate npn13G2 devices (Nx = 1) in parallel. The npn bench (`make v0`, `signoff sim signoff/tempsense.toml npn --corner tt`, schematic) drives each side with both currents and sweeps -40 to 85 C in 1 C steps.

| Figure | Value at tt |
|---|---|
| dVbe at 27 C, 17:1 | 75.22 mV |
| Vbe at 2 uA (0.5 uA a device), 27 C | 0.6470 V |
| Vbe at 34 uA, 27 C | 0.7222 V |
| Slope of 20 dVbe, -40 to 85 C | 5.242 mV/K |
| Worst error after trim with V0 = Voff (pure PTAT) | 3.32 C |
| Readout shift V0 - Voff that balances the error | 68.9 mV |
| Worst error after trim with that V0, npn alone | 0.64 C |

## 6. Use

Two commands do all the set-up on a fresh machine with the tools of the build image (ngspice 45, Icarus Verilog, Verilator, Python 3 and `signoff`).

| Command | What it does |
|---|---|
| `make` | builds the sequencer library and runs one read at -40, 27 and 85 C on the typical corner, printing the temperatures read |
| `make test` | the project's own tests (pytest), then `signoff run` on each configuration in `signoff/`, then the pending list |
| `make v0` | the npn bench at typical, which gives the readout shift |

`.ci/run` installs what is missing, then calls `make test`.

The channel decks co-simulate the sequencer through ngspice's d_cosim with its Verilator build (`rtl/sequencer_vector.sv` around `rtl/sequencer.sv`). Icarus's run-time library cannot start a second simulation in one ngspice process, so the transfer bench, which runs three temperatures in one deck, could not use it (design note "Co-simulated sequencer across several transients", section 2). The sequencer's own testbenches and its reset test run in Icarus.

## 7. Runs outside CI

The following runs were made once while the blocks were designed, in plain ngspice decks outside the project's benches unless named, and their decks were not kept. They are schematic figures.

| Run | Result |
|---|---|
| Amplifier DC gain, outputs at vcm plus or minus 0.4 V | 90.4 dB at tt, 91.1 dB at slow_cold, 89.0 dB at fast_hot |
| Amplifier current with iamp and CMFB | 92.2 uA at tt |
| Integrator settling of a 0.4 V step in transfer | error 3.8e-5 to 4.6e-5 at 2 us, below 3e-7 at 3 us, every corner |
| Amplifier offset, 8 mismatch seeds at tt, auto-zero | 1.34 mV sigma in each chopper state, the two states within 6 uV of opposite; rough, since 4 of the 16 operating points came from the transient fallback |
| Unit current change for an 80 mV output step | 7e-9 at tt, 2e-9 at slow_cold, 5e-7 at fast_hot |
| vcm source resistance | 6.4 kOhm at tt, 7.1 kOhm at slow_cold, 5.8 kOhm at fast_hot |
| Level shifter (level_shifter bench), 5 pF load | delay 4.9 ns at tt, 5.9 ns at slow_cold, 4.2 ns at fast_hot; 0.97 nA leakage at fast_hot |
| Level shifter crossings: sf -40 C 3.6 V/1.08 V, ff 85 C 3.0 V/1.08 V, ss 85 C 3.0 V/1.08 V | delay 4.0, 5.5 and 7.3 ns |

## 8. Run time

The following times were measured on the 8-core build machine.

| Run | Time |
|---|---|
| One read at tt and 27 C, 33 us of transient, alone on one thread (ngspice analysis statistics of a scratch copy of the transfer deck) | 100 s CPU |
| transfer bench at tt, three reads, alone on one thread | 515 s CPU |
| One read of the offset bench inside CI, eight runs sharing the cores | 126 s wall |
| wakeup bench at slow_cold inside CI, two reads and 78 us of transient | 11.0 min wall |
| Whole `.ci/run` on a clean clone (pytest, then `signoff run`) | 20.3 min wall, 107.4 min CPU |

On a machine with two cores, the 107.4 min of CPU need at least 54 min of wall time.

## 9. Open items

Every row that is not met and every part of the specification that is not built stand in `signoff/pending`, which `make test` prints. The slope row (DR-1) is out of reach within the specification's 17:1, four samples and 5:1, and its first recorded attempt is the design note "Slope before trim, attempt 1". The real-number model, the sequencer's OpenROAD flow, the drawn array and npn pair, the planted faults and the mismatch run of the transfer bench are not built yet.
