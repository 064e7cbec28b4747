# hacdietempsense

hacdietempsense is a duty-cycled die-temperature sensor channel for a low-power radio transceiver on IHP SG13G2. Between bursts, firmware enables it, the channel runs one read of about 30 us, and the radio's ADC samples a differential output voltage from which the die temperature follows after one PTAT gain trim at 27 C. Two diode-connected npn13G2 groups are switched in opposite phase between 2 and 34 uA (17:1) by an 18-unit PMOS current array whose low unit rotates every sample and every read. A chopped, fully differential switched-capacitor integrator (CIN = 5 CF, built from equal 0.4 pF units) sums four dVbe steps, and offset-subtraction capacitors centre the output. A SystemVerilog sequencer at 4 MHz drives power-up, auto-zero, chopping and rotation through level shifters from a 1.2 V logic supply, and a detector in the 3.3 V domain holds the channel in power-down while that supply is absent or low.

The datasheet is `doc/datasheet.rst`. The project needs `signoff`, the sign-off command installed on the build machine (`signoff help`). `make test` runs it on every configuration in `signoff/`. Only a last line of SIGNOFF PASS is signed off. While any row or part stands in `signoff/pending`, its last line is SIGNOFF OPEN at best.

## 1. Block diagram

The channel is built from seven leaf blocks, one SPICE file each under `circuits/`, with the channel top `tempsense_core` and the co-simulation wrapper around them. The current array and the npn pair are drawn (`layout/`), and every channel figure is simulated with their extracted netlists.

```
 vdd_logic                vdd (3.0 to 3.6 V)
    |                        |
 +--+--------------+   +-----+----------------+      +------------------------+
 | sequencer       |   | bias                 |      | array (drawn)          |
 | (d_cosim)       |   | beta multiplier,     |----->| 18 cascoded 2 uA units |
 | 27 lines        |   | start-up, vcm        |iarray| gate-line buffer,      |
 +--+-----------^--+   +--+-----------+-------+      | steering pairs         |
    | buf_2     | supply_ok           |              +----+-------------+-----+
 +--+-----------+--+      | iamp      | vcm            q1 |             | q2
 | level_shifter   |      |           |              +----+-------------+-----+
 | x 26, and the   |      |           |              | npn_pair (drawn),      |
 | supply_detector |      |           |              | 2 x 4 npn13G2          |
 +--+--------------+      v           v              +----+-------------+-----+
    | switch lines                                        |             |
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

The tables below give every row of the specification, and the rows that the project holds of its own, with the figure at each corner and the bench that made it. Every channel figure comes from transistors: the drawn array and npn pair as extracted from their layouts, every other block from its schematic (signoff labels such a figure "schematic", since not every block is drawn). The figures are those of the `signoff run` that `make test` made in the CI run of section 13, which also leaves its table in `build/signoff/tempsense/spec/table.md`.

| Row | Limit | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| Error after 27 C trim (function_tt, error_trimmed) | within 1.0 C | 0.083 C | 0.039 C | 0.107 C | transfer |
| Error after 27 C trim, stretch | within 0.5 C | 0.083 C | 0.039 C | 0.107 C | transfer, met |
| Slope before trim | 4.785 to 4.981 mV/K | 5.251 | 5.249 | 5.252 | transfer, unmet (DR-1, out of reach) |
| Residual offset, referred to one dVbe | mean + 3 sigma within 50 uV | -14.5 uV | | | offset, 30 mismatch samples |
| Wake-up to output settled within 0.25 C | 40 us | 30.15 us | 30.15 us | 30.15 us | wakeup |
| Active current from vdd | 350 uA | 218.8 uA | | | wakeup |
| Power-down current from vdd | 1 uA | | | 0.126 uA at 3.0 V, 0.187 uA at 3.6 V | powerdown |
| Power-down current from vdd_logic, reported | | | | 0.30 uA | powerdown |
| Largest npn junction voltage | 1.5 V | 0.74 V | 0.82 V | 0.67 V | wakeup |
| Phase margin, auto-zero | 55 deg | 66.9 | 66.8 | 66.5 | stability |
| Phase margin, transfer | 55 deg | 114.1 | 112.5 | 114.0 | stability |
| Phase margin, common-mode loop | 50 deg | 74.6 | 74.8 | 74.3 | stability |
| Bias start-up to 90 % current | 10 us | 0.30 us | 0.36 us | 0.28 us | startup |
| Noise per conversion, estimate from .noise, taken across both sides | 0.05 C rms | 0.081 C | 0.068 C | 0.092 C | noise, unmet (stretch) |
| Sequencer testbench failures, alone and around the model | 0 | 0 | | | logic (Icarus) |
| Unknown outputs after reset | 0 | 0 | | | logic (Icarus) |
| Model against transistors at -40, 27 and 85 C, each after its own 27 C trim | 0.2 C | 0.043 C | 0.059 C | 0.056 C | model (model and transistors) |
| Model error after 27 C trim, 1 C steps | 1.0 C | 0.124 C | 0.098 C | 0.159 C | model (model) |
| Sequencer slack, slow and fast Liberty corners, 5 % derate | 0 ns | 0.546 ns, 0.193 ns | | | flow (routed) |
| Sequencer routing and antenna violations | 0 | 0, 0 | | | flow (routed) |

The rows below are held by `signoff/tempsense.toml` as the project's own, from the design review record.

| Row | Limit | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| Array side current within 0.1 % after enable (R2-1) | 11 us | 5.86 us | 6.74 us | 5.16 us | startup |
| Phase margin in hold with the ADC load (R2-2) | 55 deg | 80.5 | 80.7 | 80.0 | stability |
| Phase margin, vcm follower | 55 deg | 75.1 | 76.5 | 73.5 | stability |
| Phase margin, array gate-line buffer | 55 deg | 90.4 | 90.4 | 90.5 | stability |
| CIN current from vcm drift at a sampling edge (DR-2) | 5 nA | 0.014 nA | 0.057 nA | 0.003 nA | wakeup |
| Output at valid against its settled value (DR-8) | 0.25 C | 0.000 C | 0.000 C | 0.000 C | wakeup |
| Lowest npn node, power-down edges and a 150 ns enable pulse (R3-8, R3-10) | -0.1 V | -45 mV | -35 mV | -56 mV | wakeup |
| CIN/CF, both sides (R3-1) | 5 within 0.1 % | 5.000 | 5.000 | 5.000 | caps |
| COFF/CF, both sides (R3-1) | 0.3 within 0.1 % | 0.3000 | 0.3000 | 0.3000 | caps |
| Detector trip (R3-3) | 0.3 to 0.9 V | 0.598 V | 0.688 V | 0.503 V | supply_detector |
| Detector current (R3-3) | 0.4 uA | 0.151 uA | 0.141 uA | 0.163 uA | supply_detector |
| Dip to 0.3 V to shifters forced (R3-11) | 500 ns | 134 ns | 114 ns | 154 ns | supply_detector |
| vdd current, vdd_logic absent (R3-3) | 1 uA | | | 0.027 uA | supply |
| vdd current, 10 us vdd_logic ramp (R3-3) | 1 uA | | | 0.50 uA | supply |
| valid low until a new read after a dip (R3-11) | 29 us | | | 30.05 us | supply |
| Reads restarted after dips agree (R3-11) | 0.25 C | | | 2e-7 C | supply |
| ADC acquisition, 2 pF in 0.5 us | 0.05 C | | 0.0043 C | | adc_load |
| Hold output after two acquisitions | 0.05 C | | 0.00004 C | | adc_load |
| Steering order through the d_cosim instance | 0 | 0 | 0 | 0 | cosim |

The slow_cold column of the wake-up bench is the run that DR-3 asks for, with the slowest bias start. The vdd current in power-down includes the vdd_logic detector's 0.15 uA, drawn in every power-down.

## 3. Ports

The channel has the following ports. Inputs from the bench reach the channel through 1 kOhm.

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V | analog supply and ground |
| vdd_logic | supply | 1.08 to 1.32 V | sequencer and level-shifter inputs; below 0.5 to 0.7 V the channel is held in power-down and the read restarts once it returns |
| clk | input | vdd_logic | 4 MHz sequencer clock |
| rst_n | input | vdd_logic | sequencer reset, low active, clears the unit pointer |
| enable | input | vdd_logic | high starts a read; low powers the analog part down at once |
| hold | input | vdd_logic | test mode, taken once at the start of a read: steering and offset references frozen, every other phase runs |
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

hold is sampled once, when the count starts, so a change in the middle of a read acts on the next one. enable low clears the read at once, without a clock, and so does supply_ok low from the detector (a vdd_logic dip or a missing logic supply). The pointer survives both.

At power-down the CIN plates are pulled to vss through current-limited switches within 0.25 us, while 8/0.45 um ties hold the npn nodes, so no npn node falls below -56 mV (wakeup bench, fast_hot), also through a 150 ns enable pulse. While vdd_logic is absent or below the detector's trip (0.5 to 0.7 V), every level shifter is held in its power-down state and the sequencer is cleared. The detector draws 0.14 to 0.16 uA from vdd while vdd_logic is up.

## 5. Readout

The output is Vout = outp - outn = 20 dVbe - Voff, with Voff = 4 (COFF/CF) Vref = 1.44 V. The temperature is read as

    Tlin = G (Vout + V0) - 273.15 C,   G = 300.15 / (Vout(27 C) + V0)
    T    = Tlin + C2 (Tlin - 27 C)^2

where G is trimmed once per part at 27 C (on the mean of one pointer cycle of nine reads, in production). V0 and C2 are constants of the design, the same for every part and corner, fitted together on the npn bench at tt (`make v0`). The second-order term is zero at 27 C, so the trim sets G alone. The readout is coded in `benches/readout.py`.

| Constant | Value |
|---|---|
| Voff | 1.440 V |
| V0 | Voff + 71.0 mV |
| C2 | -1.644e-4 /K |

## 6. npn pair

Each side of the pair is four separate npn13G2 devices (Nx = 1) in parallel. The npn bench (`make v0`, `signoff sim signoff/tempsense.toml npn --corner CORNER`) drives each side with both currents and sweeps -40 to 85 C in 1 C steps. The figures below are from the extracted pair.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| dVbe at 27 C, 17:1 | 75.22 mV | 75.29 mV | 75.16 mV |
| Vbe at 2 uA (0.5 uA a device), 27 C | 0.6470 V | 0.6549 V | 0.6409 V |
| Vbe at 34 uA, 27 C | 0.7222 V | 0.7302 V | 0.7160 V |
| Slope of 20 dVbe, -40 to 85 C | 5.242 mV/K | 5.241 mV/K | 5.244 mV/K |
| Worst error after trim, pure PTAT readout (V0 = Voff, C2 = 0) | 3.32 C | 3.26 C | 3.39 C |
| Worst error after trim, best V0 alone | 0.64 C | 0.64 C | 0.63 C |
| V0 - Voff and C2 fitted at this corner | 71.0 mV, -1.644e-4 /K | 69.3 mV, -1.651e-4 /K | 72.7 mV, -1.637e-4 /K |
| Worst error after trim with the design's V0 and C2 | 0.004 C | 0.081 C | -0.075 C |

The curvature comes from the model's nf(T), which the hbt corners do not move, so the tt constants hold at the other corners. The slope row stays unmet (section 13).

## 7. Layout

The current array and the npn pair are drawn by one KLayout script each (`layout/array.py`, `layout/npn_pair.py`, `make layout`) from the kit's pmosHV, nmosHV and rppd PCells and the npn13G2 cell of sg13g2_pr.gds, into `build/gds/`. Each has a configuration of kind analog with one row on the block alone, and each passes DRC, LVS and its row at the three corners (`signoff run signoff/array.toml`, `signoff run signoff/npn_pair.toml`).

The table below gives the figures of the `signoff run` of each configuration in the CI run of section 13.

| Block | Size | Area | DRC | LVS | Block row | Worst, at corner |
|---|---|---|---|---|---|---|
| array | 296.4 x 179.2 um | 53,129 um2 | 0 errors | match, 111 devices | side current against nine times the reference, at most 0.5 % | 0.263 % at slow_cold (0.254 % at tt and fast_hot) |
| npn_pair | 44.2 x 30.8 um | 1,363 um2 | 0 errors | match, 8 devices | 17:1 dVbe over (kT/q) ln 17, 1.00 to 1.05 | 1.035 at fast_hot (1.027 at tt, 1.017 at slow_cold) |

Each configuration also plants one fault. In the array, a layout script whose power-down switch of the cascode line takes its gate from pwr_b instead of pwr must fail LVS, and it does. The channel simulates the extracted array as Magic gives it, and the extracted npn pair less its 16 shorted dummies (design note "Operating point of the loop benches"), which LVS drops in any case.

The array places its 18 units and the reference in a 4 by 5 grid inside a ring of dummy units. Units 2j and 2j+1 sit point-symmetric about the centre, so the four units of every read (the pointer is always even) share the grid's centroid. The gate line is fed at the centre of every row, and the steering switches sit below the ring. The npn pair interleaves its eight devices as 1212 over 2121 inside a ring of 16 dummies with all terminals on vss.

![current array](doc/array_layout.png)

![npn pair](doc/npn_pair_layout.png)

## 8. Mismatch

`make mismatch` runs the array alone at tt under 30 fixed mismatch samples. For each sample the bench steers every unit in turn as the low unit with the npn nodes held at 0.647 and 0.722 V, and mismatch/mismatch.py works out, from the 18 low and high currents, the gain of every read of one pointer cycle (pointers 0, 4, 8, 12, 16, 2, 6, 10, 14). The gain is trimmed on the mean of the nine reads at 27 C, as firmware would trim, and every read of the cycle at -40 and 85 C is then read through the design's V0 and C2. The table gives the spread of the worst error of each sample, from the extracted array (run of `python3 mismatch/mismatch.py --channels 0` on this tree).

| Samples | Worst | Mean of the worst | Sigma of the worst |
|---|---|---|---|
| 30 | 0.108 C (sample 20) | 0.061 C | 0.065 C |

These errors come from the units alone, on top of the channel's nominal error (section 2). A run of `python3 mismatch/mismatch.py --channels 0` on the array of commit 1646aff gave the same figures, and the datasheet plots each of its samples.

The second part runs the whole channel at tt under four of the same samples, with the kit's mismatch in every device (the units, the npn pair, the capacitors, the amplifier and the switches): nine reads at 27 C, whose mean trims the gain, and three reads each at -40 and 85 C, the pointer rotating as in use, beside the same two runs of the nominal channel. The table gives each sample's worst trimmed error over the six test reads, from the run of `make mismatch` on commit 32e3808 (40 min wall on 8 cores, with `make crossings` running beside it for its first 20 min). That commit's npn pair netlist carried the thermal nodesets of section 9, which change only the path to the first operating point; its nominal channel's worst error, +0.083 C, is the transfer bench's figure at tt without them (section 2).

| Sample | Array alone | Channel | Channel less nominal |
|---|---|---|---|
| nominal | | +0.083 C | |
| 1 | -0.038 C | +0.100 C | +0.017 C |
| 2 | -0.052 C | +0.127 C | +0.044 C |
| 3 | +0.034 C | -0.130 C | -0.213 C |
| 4 | -0.057 C | +0.085 C | +0.002 C |

Every sampled channel stays within 0.13 C of the true temperature after the trim, against the specification's 1.0 C. The last column, each sample's worst less the nominal channel's worst, is what the run prints, and it reaches -0.213 C at sample 3 only because the two worsts lie at different reads: sample 3 is worst at a -40 C read (-0.130 C), the nominal channel at 85 C (+0.083 C). Read by read, from the same run's read files through mismatch/mismatch.py's own error function (a scratch script, not kept), the sampled channels lie within 0.070 C of the nominal channel (sample 3 at its first -40 C read, -0.130 against -0.060 C). The channel carries the mismatch of every device, the first part the units' alone, so the two parts need not agree; which device moves sample 3 was not run apart. The ninth trim read at 27 C spread from 64.68 to 65.88 mV over the four samples, before any trim, against 65.26 mV for the nominal channel.

## 9. Crossings

`make crossings` runs the shortest bench of each block (caps, level_shifter, supply_detector, npn, startup, stability) at seven corners beyond the three of sign-off: slow_hot (ss, 3.0 V, 85 C), fast_cold (ff, 3.6 V, -40 C), fast_hot_low (ff, 3.0 V, 85 C), slow transistors with fast passives at -40 C, fast transistors with slow passives at 85 C, sf at -40 C and fs at 85 C. The table gives the range over the seven corners, from the run of `make crossings` on commit 32e3808 (with the thermal nodesets described below), with the drawn array and npn pair extracted and every other block from its schematic.

| Row | Limit | Range over the crossings |
|---|---|---|
| CIN/CF, COFF/CF | 0.1 % | 5.000 and 0.300 at every crossing |
| Detector trip | 0.3 to 0.9 V | 0.483 V (fast_hot_low) to 0.688 V (slow transistors, fast passives) |
| Detector current | 0.4 uA | 0.094 to 0.245 uA (fast_cold) |
| Detector response to a dip | 500 ns | 101 to 179 ns (fast_hot_low) |
| Bias start-up | 10 us | 0.21 to 0.41 us (slow_hot) |
| Array side current within 0.1 % | 11 us | 5.27 to 6.44 us (slow_hot) |
| Phase margin, auto-zero, transfer, hold | 55 deg | 65.9 deg (fast_cold), 111.2 deg, 79.5 deg (fast_hot_low) |
| Phase margin, common-mode loop | 50 deg | 74.2 deg (fast_cold) |
| Phase margin, vcm follower and gate-line buffer | 55 deg | 73.2 deg (fast_cold) and 90.4 deg |
| Level shifter, 5 pF | | delay 3.2 to 7.7 ns (slow_hot), leakage at most 1.0 nA |
| npn bench, worst error after trim with the design's V0 and C2 | | -0.075 C (bcs hbt) to 0.081 C (wcs hbt) |

At the fs_hot crossing the stability bench finds no operating point in auto-zero (the npn13G2's self-heating NaN, design note "Operating point of the loop benches"), and that case stands in the pending list. Two mends were run and neither is kept. A transient operating point for auto-zero at every temperature converged at fs_hot (67.7, 114.1 and 80.1 deg in auto-zero, transfer and hold) but failed at fast_hot in the CI run that followed. Nodesets of zero on the npn13G2 thermal nodes, which signoff's renaming of extracted nodes lets only the pair's own netlist carry, converged at every corner, and the table above is from the run of `make crossings` made with them (every row met); the earlier run without them gave the same ranges. In the CI run that followed they made the supply bench stop at fast_hot, so they were taken out again.

## 10. Model and sequencer flow

`model/tempsense_model.sv` is a real-number SystemVerilog model of the channel with its ports, around the sequencer RTL itself. Each npn side sits at Vbe(I) = Vbe(Ilow) + n(T) (kT/q) ln(I/Ilow) + re(T) (I - Ilow), its current is the sum of the units steered to it, and each transfer adds CIN/CF times the step of its npn node and COFF/CF times the step of its reference plate, side by side. The amplifier is ideal, and the switches' charge injection is not carried (datasheet section 9).

The model bench (`benches/model.py`) runs at each corner, through the sign-off header and netlist of that corner, the npn bench, the npn pair at 1.25 times its currents, the array on its bias block with each unit low in turn at -40, 27 and 85 C, the capacitor bench and the detector bench. `model/fit.py` fits every parameter from those runs and writes them as a SystemVerilog package, Icarus runs the model from reset at every 1 C step from -40 to 85 C, and the channel's three transistor reads run side by side. Its agreement row compares the temperatures read by model and transistors, each after its own 27 C gain trim, so the two agree at 27 C by construction; read through the transistors' trim gain, the outputs differ by -0.120, -0.067 and -0.192 C at tt, slow_cold and fast_hot, mostly switch charge injection (design note "Model against transistors, first cut"). `make model-parameters` copies the typical corner's package into `model/` for the sequencer testbench. The planted fault `tests/faults/cf_unit_pasted_twice.patch`, an eleventh CF unit on the n side, moves the model's trimmed error to about 2.9 C and fails the model sweep row.

The sequencer's testbenches run in Icarus (`benches/logic.py`), alone against the cycle table and inside the model: every line of every read, the pointer over nine reads, valid only on a settled output that reads within 0.5 C after a 27 C trim, a 150 ns enable pulse, an abort in each phase, hold changed in the middle of a read, enable raised again during power-down and vdd_logic dips. `flow/run.sh` (`make flow`) takes the sequencer through the stock OpenROAD flow on sg13g2_stdcell with CORNERS = slow fast, a 5 % derate (`set_timing_derate` in `flow/constraint.sdc`, at both corners) and SystemVerilog read by read_slang. The flow's final report session writes the worst setup and hold slack of each corner (`flow/corners.tcl`), and the bench checks the worse of the two against the flow's own metrics. Two choices of the constraints are the project's own: the asynchronous inputs (rst_n, enable, hold, supply_ok) are bounded at 25 ns with no hold check, since they are synchronised or clear the read, and every output must settle within 50 ns of the clock edge.

## 11. Runs outside CI

The following runs were made once while the blocks were designed, in plain ngspice decks outside the project's benches unless named, and their decks were not kept. The amplifier and the vcm source have not changed since. They are schematic figures.

| Run | Result |
|---|---|
| Amplifier DC gain, outputs at vcm plus or minus 0.4 V | 90.4 dB at tt, 91.1 dB at slow_cold, 89.0 dB at fast_hot |
| Amplifier current with iamp and CMFB | 92.2 uA at tt |
| Integrator settling of a 0.4 V step in transfer | error 3.8e-5 to 4.6e-5 at 2 us, below 3e-7 at 3 us, every corner |
| Amplifier offset, 8 mismatch seeds at tt, auto-zero | 1.34 mV sigma in each chopper state, the two states within 6 uV of opposite |
| Unit current change for an 80 mV output step | 7e-9 at tt, 2e-9 at slow_cold, 5e-7 at fast_hot |
| vcm source resistance | 6.4 kOhm at tt, 7.1 kOhm at slow_cold, 5.8 kOhm at fast_hot |
| CIN plate ramp at power-down, network and npn pair with ideal currents | ramp 0.18, 0.22 and 0.23 us, npn node above -28, -34 and -41 mV at slow_cold, tt and fast_hot |
| npn bench at 0.5/8.5 uA and at 8/136 uA a side (slope attempts 2 and 3) | slope of 20 dVbe 5.238 to 5.251 mV/K at the three corners |

## 12. Use

Two commands do all the set-up on a fresh machine with the tools of the build image (ngspice 45, Icarus Verilog, Verilator, KLayout, Yosys with read_slang, OpenROAD with OpenSTA, OpenROAD-flow-scripts in `$FLOW_HOME`, Python 3 and `signoff`).

| Command | What it does |
|---|---|
| `make` | builds the sequencer library and the layouts, runs the model bench at the typical corner with its three channel reads at -40, 27 and 85 C side by side, shows which read is running, and prints the temperatures read by transistors and model |
| `make test` | the project's own tests (pytest), then `signoff run` on each configuration in `signoff/`, then the pending list |
| `make v0` | the npn bench at typical, which gives the readout constants |
| `make layout` | the GDS of the array and the npn pair |
| `make mismatch` | the array alone under 30 mismatch samples, then the channel under four of them (section 8) |
| `make crossings` | the block benches at seven crossing corners (section 9) |
| `make model-parameters` | the model bench at typical, whose parameter package goes into `model/` for the sequencer testbench |
| `make flow` | the sequencer through the OpenROAD flow into `build/flow` |
| `make plots` | the datasheet curves from the last sign-off run and mismatch log (needs matplotlib, `python3 -m pip install matplotlib`) |

`.ci/run` installs what is missing, then calls `make test`.

The channel decks co-simulate the sequencer through ngspice's d_cosim with its Verilator build (`rtl/sequencer_vector.sv` around `rtl/sequencer.sv`). Icarus's run-time library cannot start a second simulation in one ngspice process, so the decks that run several transients could not use it (design note "Co-simulated sequencer across several transients"). The sequencer's own testbenches, the testbench of the Verilator wrapper and the reset test run in Icarus, and the cosim bench checks the steering lines through the d_cosim instance itself.

## 13. Run time

The following times were measured on the 8-core build machine, from `/usr/bin/time -v` around `bash .ci/run` on a clean clone of commit 1646aff with an empty HOME and nothing else running. That run ended green: array and npn_pair SIGNOFF PASS, tempsense SIGNOFF OPEN with the three rows of the pending list, and the figures of section 2 and of the datasheet are from it. Every figure that the earlier runs of commits e60e2f1, 50ecde0 and eb04bfa gave came out the same.

| Run | Wall | CPU |
|---|---|---|
| Whole `.ci/run` (pytest, layouts, `signoff run` on array, npn_pair and tempsense) | 29.26 min | 171.4 min |
| offset bench, 30 mismatch reads of 32 us | | 57 min |
| transfer bench, three reads at each corner | | 19 min |
| wakeup bench, 78 us at each corner | | 18 min |
| model bench, blocks and three reads side by side at each corner | | about 20 min (14 min of run time) |
| planted fault in the model bench, at each corner | | about 20 min (7 min of run time) |
| sequencer flow, two threads | | 4 min |
| powerdown, supply, stability, noise, adc_load and the rest | | 41 min |

A second run on a clean clone of commit b8d9d38, which added the datasheet and its curves and rewrote the model's three cubic functions as one, ended green with every figure the same in 26.79 min wall and 157.2 CPU min. A third, on commit f786798 (the model bench's dVbe figure, its clean-up of runs after a failed block, and one reader of printed values), ended green with every figure the same in 29.87 min wall and 178.5 CPU min.

The per-bench figures are wall times of each run from the modification times of its files. The model bench runs its three channel reads side by side, so its CPU time is about three times its run time. The earlier runs without the model and the flow took 105 to 142 CPU min, the spread coming from the same simulations. At 157 to 178.5 CPU min over three runs of the same simulations, the whole run stays under the 180 CPU minutes that a 2-core machine can take inside the CI limit of 120 minutes, where it would need about 79 to 90 minutes, but the last run left only 1.5 min of margin: the model bench and its planted fault rerun the channel's three reads at every corner, and the offset bench's 30 mismatch reads take a third of the time.

## 14. Open items

Every row that is not met and every part of the specification that is not built stand in `signoff/pending`, which `make test` prints. The slope row (DR-1) is out of reach within the specification's 17:1, four samples and 5:1: three recorded attempts (design notes "Slope before trim", attempts 1 to 3) show the slope at 5.24 to 5.25 mV/K over a 16:1 range of current, set by the npn13G2 model's tnf, against 4.883 mV/K within 2 %. The noise estimate, now taken across both sides, still misses its stretch limit. The stability bench finds no operating point in auto-zero at the fs_hot crossing (section 9). Every part of the specification is built; a bandgap reference for vref and a trim register are later work.
