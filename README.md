# hacdietempsense

hacdietempsense is a duty-cycled die-temperature sensor channel for a low-power radio transceiver on IHP SG13G2. Between bursts, firmware enables it, the channel runs one read of about 30 us, and the radio's ADC samples a differential output voltage from which the die temperature follows after one PTAT gain trim at 27 C. Two diode-connected npn13G2 groups are switched in opposite phase between 2 and 34 uA (17:1) by an 18-unit PMOS current array whose low unit rotates every sample and every read. A chopped, fully differential switched-capacitor integrator (CIN = 5 CF, built from equal 0.4 pF units) sums four dVbe steps, and offset-subtraction capacitors switched from an on-chip bandgap reference (vref, 1.200 V) centre the output. The bandgap level is set by a 6-bit trim register in the sequencer, whose code is found once per part at 27 C from reference reads through the radio's own ADC. A SystemVerilog sequencer at 4 MHz drives power-up, auto-zero, chopping and rotation through level shifters from a 1.2 V logic supply, and a detector in the 3.3 V domain holds the channel in power-down while that supply is absent or low.

The datasheet is `doc/datasheet.rst`. The project needs `signoff`, the sign-off command installed on the build machine (`signoff help`). `make test` runs it on every configuration in `signoff/`. Only a last line of SIGNOFF PASS is signed off. While any row or part stands in `signoff/pending`, the last line is SIGNOFF OPEN at best.

## 1. Block diagram

The channel is built from eight leaf blocks, one SPICE file each under `circuits/`, with the channel top `tempsense_core` and the co-simulation wrapper around them. The current array, the npn pair, the capacitor network and the amplifier are drawn (`layout/`), and every channel figure is simulated with their extracted netlists. The bandgap drives the COFF reference switches of the sc_network directly, so vref is internal and no longer a port.

```
 vdd_logic                vdd (3.0 to 3.6 V)
    |                        |
 +--+--------------+   +-----+----------------+      +------------------------+
 | sequencer       |   | bias                 |      | array (drawn)          |
 | (d_cosim) with  |   | beta multiplier,     |----->| 18 cascoded 2 uA units |
 | trim register,  |   | start-up, vcm        |iarray| gate-line buffer,      |
 | 33 lines        |   +--+-----------+-------+      | steering pairs         |
 +--+--------^-----+      | iamp      | vcm          +----+-------------+-----+
    | buf_2  | supply_ok  |           |                q1 |             | q2
 +--+--------+-----+      |           |              +----+-------------+-----+
 | level_shifter   |      |           |              | npn_pair (drawn),      |
 | x 32, six for   |      |           |              | 2 x 4 npn13G2          |
 | the trim code,  |      |           |              +----+-------------+-----+
 | and the         |      |           |                   |             |
 | supply_detector |      |           |                   |             |
 +--+--------+-----+      |           |                   |             |
    |        | code, pwr  |           |                   |             |
    |  +-----v----------+ |           |                   |             |
    |  | bandgap:       | |           |                   |             |
    |  | npn13G2 at two | |           |                   |             |
    |  | current        | |           |                   |             |
    |  | densities,     | |           |                   |             |
    |  | rppd, 6-bit    | |           |                   |             |
    |  | trim, output   | |           |                   |             |
    |  | buffer and     | |           |                   |             |
    |  | decoupling     | |           |                   |             |
    |  +------------+---+ |           |                   |             |
    | switch   vref |     |           |                   |             |
    | lines         v     v           v                   |             |
    +-----------> +-------------------------------------------------------+
                  | sc_network: 0.4 pF units, CIN 50, CF 10, COFF 3 a side|
                  +--------------+------------------------+---------------+
                                 | sump, sumn             ^ CF
                  +--------------v------------------------+---------------+
                  | amplifier: two stages, Miller, CMFB, two choppers,    |
                  | auto-zero switches                                    |---> outp, outn
                  +-------------------------------------------------------+
```

## 2. Results

The tables below give every row of the specification, and the rows that the project holds of its own, with the figure at each corner and the bench that made it. Every channel figure comes from transistors: the drawn array, npn pair, capacitor network and amplifier as extracted from their layouts, and the bias block, bandgap, level shifters and supply detector from their schematics (signoff labels such a figure "schematic", since not every block is drawn). The figures are those of the `signoff run` that `make test` made in the CI run of section 4, which also leaves its table in `build/signoff/tempsense/spec/table.md`.

| Row | Limit | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| Error after 27 C trim (function_tt, error_trimmed) | within 1.0 C | 0.087 C | 0.028 C | 0.123 C | transfer |
| Error after 27 C trim, stretch | within 0.5 C | as above | | | transfer, met |
| Slope before trim | 4.785 to 4.981 mV/K | 5.248 mV/K | 5.245 mV/K | 5.250 mV/K | transfer, unmet (DR-1, out of reach) |
| Residual offset, referred to one dVbe | mean + 3 sigma within 50 uV | -7.5 to +21.1 uV | | | offset, 30 mismatch samples |
| Wake-up to output settled within 0.25 C | 40 us | 30.15 us | 30.15 us | 30.15 us | wakeup |
| Active current from vdd | 350 uA | 284.9 uA | | | wakeup |
| Power-down current from vdd | 1 uA | | | 0.130 uA (3.0 V), 0.192 uA (3.6 V) | powerdown |
| Power-down current from vdd_logic, reported | | | | 0.366 uA | powerdown |
| Largest npn junction voltage, channel | 1.5 V | 0.741 V | 0.818 V | 0.672 V | wakeup |
| Phase margin, auto-zero | 55 deg | 68.7 | 69.3 | 67.8 | stability |
| Phase margin, transfer | 55 deg | 110.2 | 110.6 | 109.6 | stability |
| Phase margin, common-mode loop | 50 deg | 68.8 | 69.6 | 67.6 | stability |
| Bias start-up to 90 % current | 10 us | 0.30 us | 0.36 us | 0.28 us | startup |
| Noise per conversion, estimate from .noise, across both sides and with vref | 0.05 C rms | 0.074 C | 0.062 C | 0.083 C | noise, unmet (stretch) |
| Sequencer testbench failures, alone and around the model | 0 | 0 | | | logic (Icarus) |
| Unknown outputs after reset | 0 | 0 | | | logic (Icarus) |
| Model against transistors at -40, 27 and 85 C, each after its own 27 C trim | 0.2 C | 0.048 C | 0.052 C | 0.062 C | transfer (model and transistors) |
| Model error after 27 C trim, 1 C steps | 1.0 C | 0.130 C | 0.079 C | 0.177 C | model (model) |
| Sequencer slack, slow and fast Liberty corners, 5 % derate | 0 ns | 0.557 ns, 0.192 ns | | | flow (routed) |
| Sequencer routing and antenna violations | 0 | 0, 0 | | | flow (routed) |

The rows below are held by `signoff/tempsense.toml` as the project's own, from the design review record and the bandgap's own bench.

| Row | Limit | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| Array side current within 0.1 % after enable (R2-1) | 11 us | 5.86 us | 6.74 us | 5.16 us | startup |
| Phase margin in hold with the ADC load (R2-2) | 55 deg | 81.1 | 82.2 | 79.9 | stability |
| Phase margin, vcm follower | 55 deg | 75.3 | 76.7 | 73.7 | stability |
| Phase margin, array gate-line buffer | 55 deg | 90.4 | 90.4 | 90.5 | stability |
| CIN current from vcm drift at a sampling edge (DR-2) | 5 nA | 0.062 nA | 0.161 nA | 0.016 nA | wakeup |
| Output at valid against its settled value (DR-8) | 0.25 C | 1.0e-5 C | 3.1e-5 C | 2.0e-5 C | wakeup |
| Reference read R against -2 (COFF/CF) Vref (BG-1) | within 0.1 mV | 1.065 mV | 0.847 mV | 1.281 mV | wakeup, second read, unmet |
| Lowest npn node, power-down edges and a 150 ns enable pulse (R3-8, R3-10) | -0.1 V | -0.049 V | -0.038 V | -0.059 V | wakeup |
| CIN/CF, both sides (R3-1) | 5 within 0.1 % | 4.9996 | 4.9996 | 4.9995 | caps |
| COFF/CF, both sides (R3-1) | 0.3 within 0.1 % | 0.30003 | 0.30003 | 0.30003 | caps |
| Detector trip (R3-3) | 0.3 to 0.9 V | 0.598 V | 0.688 V | 0.503 V | supply_detector |
| Detector current (R3-3) | 0.4 uA | 0.151 uA | 0.141 uA | 0.163 uA | supply_detector |
| Dip to 0.3 V to shifters forced (R3-11) | 500 ns | 134 ns | 115 ns | 154 ns | supply_detector |
| vdd current, vdd_logic absent (R3-3) | 1 uA | | | no value (0.033 uA in the run of b864011) | supply, pending |
| vdd current, 10 us vdd_logic ramp (R3-3) | 1 uA | | | no value (0.551 uA in the run of b864011) | supply, pending |
| valid low until a new read after a dip (R3-11) | 29 us | | | no value (30.05 us in the run of b864011) | supply, pending |
| Reads restarted after dips agree (R3-11) | 0.25 C | | | no value (7.9e-6 C in the run of b864011) | supply, pending |
| ADC acquisition, 2 pF in 0.5 us | 0.05 C | | 0.012 C | | adc_load |
| Hold output after two acquisitions | 0.05 C | | 1.2e-4 C | | adc_load |
| Steering order through the d_cosim instance | 0 | 0 | 0 | 0 | cosim |
| Bandgap trim code nearest 1.200 V at 27 C | 4 to 59 | 33 | 28 | 36 | bandgap_trim |
| Bandgap trim code, 30 mismatch samples | 4 to 59 in every sample | 18 (sample 22) to 47 (sample 17) | | | bandgap_trim, 30 mismatch samples |
| Bandgap trim step, mean over the 64 codes at 27 C | 1.0 to 1.4 mV | 1.207 mV | 1.206 mV | 1.209 mV | bandgap_trim |
| Bandgap smallest step (monotonic code) | above 0 | 1.149 mV | 1.182 mV | 1.125 mV | bandgap_trim |
| Bandgap start-up, pwr rising to vref within 0.1 mV | 16 us | 9.00 us | 11.31 us | 7.26 us | bandgap |
| vref 3.0 us after a COFF switching, against its settled value | 50 uV | 6.1 uV | 3.4 uV | 3.9 uV | bandgap |
| Bandgap active current from vdd | 60 uA | 40.9 uA | | | bandgap |
| Bandgap power-down current from vdd | 0.1 uA | 0.0013 uA | 0.0010 uA | 0.0027 uA | bandgap |
| Phase margin of each bandgap loop, core and buffer | 55 deg | 65.9, 61.7 | 69.2, 65.2 | 63.2, 58.3 | bandgap |
| Largest npn junction voltage, bandgap | 1.5 V | 0.696 V | 0.780 V | 0.621 V | bandgap |

The slow_cold column of the wake-up bench is the run that DR-3 asks for, with the slowest bias start. The vdd current in power-down includes the vdd_logic detector's current, which is drawn in every power-down.

## 3. Use

Two commands do all the set-up on a fresh machine with the tools of the build image (ngspice 45, Icarus Verilog, Verilator, KLayout, Yosys with read_slang, OpenROAD with OpenSTA, OpenROAD-flow-scripts in `$FLOW_HOME`, Python 3 and `signoff`). The make targets are listed below.

| Command | What it does |
|---|---|
| `make` | builds the sequencer library and the layouts, then runs the transfer bench at the typical corner: the trim code from the bandgap alone at 27 C, the three channel reads at -40, 27 and 85 C side by side with that code, and the model at the same temperatures. It shows which read is running and prints the temperatures read by transistors and model |
| `make test` | the project's own tests (pytest), then `signoff run` on each configuration in `signoff/`, then the pending list |
| `make v0` | the npn bench and the bandgap trim bench at typical, on which V0 and C2 are fitted together |
| `make layout` | the GDS of the array, the npn pair, the capacitor network and the amplifier, and their extracted netlists |
| `make mismatch` | the array alone under 30 mismatch samples, then the channel under four of them (46 min and under 14 GB of memory on the 8-core build machine) |
| `make crossings` | the block benches at seven crossing corners |
| `make characterisation` | block characterisation outside CI, from the decks in `characterisation/` (see `characterisation/characterisation.mk`) |
| `make model-parameters` | the model bench at typical, whose parameter package goes into `model/` for the sequencer testbench |
| `make flow` | the sequencer through the OpenROAD flow into `build/flow` |
| `make plots` | the datasheet curves from the last sign-off run and mismatch log (needs matplotlib, `python3 -m pip install matplotlib`) |

`.ci/run` installs what is missing, then calls `make test`.

## 4. Run time

The following times were measured on the 8-core build machine, from `/usr/bin/time -v` around `bash .ci/run` on a clean clone with an empty HOME, with nothing beside them. The figures of section 2 are from the run of commit a8f9487, the first with the capacitor network and the amplifier drawn and with the amplifier's final sizes. It ended with SIGNOFF PASS on amplifier, array, npn_pair and sc_network and SIGNOFF FAIL on tempsense: 45 of the 51 items of the specification passed, 4 of the 4 planted faults were caught, the slope and reference read rows stood pending, and the supply bench gave no value at fast_hot (its four rows are now pending, section 5). The run of b864011 before it, with 6 pF Miller capacitors, failed the ADC acquisition row (design note "Amplifier noise, attempts 1 to 3"). The datasheet names the run of each of its own figures.

| Run | Wall | CPU |
|---|---|---|
| Whole `.ci/run` (pytest, layouts, `signoff run` on array, npn_pair and tempsense), commit 6aa7ae2, `make mismatch` and `make crossings` beside it | 47.2 min | 182.6 min (10,766.7 s user, 189.5 s system) |
| The same, commit 71aedd9 (since 6aa7ae2: the mismatch decks, one shared reader in the transfer and model benches, documents), nothing beside it | 34.9 min | 218.9 min (13,059.2 s user, 73.3 s system) |
| The same, commit 13275ef (truncation tolerance 3 in the channel benches, huge pages), nothing beside it | 26.1 min | 149.8 min (8,928.7 s user, 58.4 s system) |
| The same, commit 5acd524 (since 13275ef: documents, design notes, the pending list and the Makefile's mismatch target), nothing beside it | 22.0 min | 126.8 min (7,565.6 s user, 44.5 s system) |
| The same, commit b864011 (capacitor network and amplifier drawn and extracted, amplifier with 6 pF Miller capacitors), nothing beside it | 23.3 min | 135.8 min (8,095.2 s user, 50.1 s system) |
| The same, commit a8f9487 (4.5 pF Miller capacitors, stability bench from 1 kHz), nothing beside it | 26.7 min | 167.1 min (9,956.4 s user, 70.7 s system) |
| The same, commit ed9160c (since a8f9487: the four supply rows pending, documents), nothing beside it | 22.6 min | 145.3 min (8,657.4 s user, 59.5 s system) |

The aim is 150 CPU min, so that a 2-core machine finishes inside the 120 minute limit with margin; the runs of 13275ef, 5acd524 and b864011 met it, the run of a8f9487 did not, by 17.1 min, and the run of ed9160c met it again at 145.3 min. It exited 0, with SIGNOFF PASS on amplifier, array, npn_pair and sc_network and SIGNOFF OPEN on tempsense (45 of 51 items passed, faults 4 of 4, the rest pending). Its supply bench at fast_hot stopped early, so a whole run of that tree would take longer still. The drawn network and amplifier add their extracted capacitances to every channel read, and the causes of the rise between b864011 and a8f9487 have not been taken apart. Runs of the same tree differ by a fifth on this machine from hour to hour (design note "CPU time of a channel read"), so the first two runs show how far a run can stray. A channel read of the transfer bench at tt spends over half its time in the PSP model of the MOS devices, 480 of about 880 of them in the 32 level shifters; with the bandgap and the six shifters of the trim code a read takes about a third more than without them. The channel is read once at each corner, by the transfer bench, which also gives the model agreement from those reads, and the model bench reads no channel, so its planted fault reruns only block benches. The channel benches take ngspice's truncation tolerance at 3 rather than the 1 that it sets for XSPICE devices, which cut a sixth of a read's Newton iterations and moved no row's figure by more than a tenth of its margin between the runs of 71aedd9 and 13275ef.

## 5. Open items

Every row that is not met and every part of the specification that is not built stand in `signoff/pending`, which `make test` prints. The slope row is out of reach within the specification's 17:1, four samples and 5:1 (DR-1, design notes "Slope before trim", attempts 1 to 3), and the datasheet's open items give the state of the rest.
