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

The table below gives every row of the specification with its figure and the run that made it. Every figure comes from the schematic (no block is drawn yet) and from runs of `signoff sim signoff/tempsense.toml BENCH --corner CORNER` made while the channel was built, except where a row says otherwise. CI repeats all of them in `signoff run`, whose table lands in `build/signoff/tempsense/spec/table.md`.

| Row | Limit | tt | slow_cold | fast_hot | Run |
|---|---|---|---|---|---|
| Error after 27 C trim (function_tt, error_trimmed) | within 1.0 C | 0.80 C | 0.75 C | 0.83 C | transfer |
| Error after 27 C trim, stretch | within 0.5 C | 0.80 C | 0.75 C | 0.83 C | transfer, unmet |
| Slope before trim | 4.785 to 4.981 mV/K | 5.245 | 5.243 | 5.245 | transfer, unmet (DR-1) |
| Residual offset, referred to one dVbe | mean + 3 sigma within 50 uV | -3.6 and -0.9 uV | | | offset, 2 mismatch samples (CI runs 30) |
| Wake-up to output settled within 0.25 C | 40 us | 30.05 us | see note | | wakeup |
| Active current from vdd | 350 uA | 218.5 uA | | | wakeup |
| Power-down current from vdd | 1 uA | | | 0.016 uA at 3.0 V, 0.023 uA at 3.6 V | powerdown |
| Power-down current from vdd_logic, reported | | | | 0.30 uA | powerdown |
| Largest npn junction voltage | 1.5 V | 0.76 V | | | wakeup |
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
| CIN current from vcm drift at a sampling edge (DR-2) | 5 nA | 0.015 nA | | | wakeup |
| Output at valid against its settled value (DR-8) | 0.25 C | 0.000 C | | | wakeup |

The wake-up bench at slow_cold (DR-3) is reported in section 7.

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

where G is trimmed once per part from a read at 27 C. V0 = Voff + 68.9 mV, a constant of the design taken from the npn bench (section 5), which balances the npn's curvature over -40 to 85 C. The readout is written in `benches/readout.py`.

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

The channel decks co-simulate the sequencer through ngspice's d_cosim with its Verilator build (`rtl/sequencer_vector.sv` around `rtl/sequencer.sv`). Icarus's run-time library cannot start a second simulation in one ngspice process, so the transfer bench, which runs three temperatures in one deck, could not use it (`doc/notes/cosim-restart.md`). The sequencer's own testbenches and its reset test run in Icarus.

## 7. Verification notes

The slow_cold wake-up run (DR-3) is listed below with the other runs made once outside CI.

| Run | Result |
|---|---|
| wakeup at slow_cold, slowest bias start | see the figures of CI |
| offset, 2 mismatch samples at tt | residual -3.6 and -0.9 uV |

## 8. Run time

One read of the channel (33 us of transient with about 1,000 devices and the co-simulated sequencer) took 100 s of CPU at tt and 27 C (analysis statistics of a scratch copy of the transfer deck). The transfer bench at tt, three reads, took 515 s of CPU on one thread. The wall time of the whole CI is given in section 9.

## 9. Open items

Every row that is not met and every part of the specification that is not built stand in `signoff/pending`, which `make test` prints. The slope row (DR-1) is out of reach within the specification's 17:1, four samples and 5:1, and its first recorded attempt is `doc/notes/slope-attempt-1.md`. The real-number model, the sequencer's OpenROAD flow, the drawn array and npn pair, the planted faults and the mismatch run of the transfer bench are not built yet.
