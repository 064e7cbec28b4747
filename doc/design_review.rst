.. ----------------------------------------------------------------------------
.. design_review.rst    review findings of the channel and their cover
.. ----------------------------------------------------------------------------

=====================================
hacdietempsense design review record
=====================================

1. Findings
===========

The channel plan was reviewed twice by reading the requirements, the plan, the
seed paper and the kit's model files, with arithmetic and no simulation. The
first channel at transistor level was then reviewed by reading it block by
block and running its benches again at other crossings and draws (R3-1 to
R3-9), and the repairs were reviewed once more by reading (R3-10 and R3-11).
The plan of the bandgap, the trim register and the reference read was
reviewed by reading and arithmetic before it was built (BG-1 to BG-5).
Every finding is listed below with the case that fails, its severity, the fix
taken or the reason for none, and the bench, test or run that covers it.
Figures of the runs are given in the README and the datasheet, with the run that made each.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - DR-1
     - Slope at every corner. The npn13G2 model has nf = 1.018, tnf = 1.5e-4 /K
       and a reverse Early voltage of 5.3 V, so 20 dVbe rises about 5.2 mV/K,
       6 to 7 % above 20 (k/q) ln 17 = 4.883 mV/K, outside the 2 % window.
     - blocks the slope row
     - None within 17:1, four samples and 5:1. The slope row stays pending;
       the npn bench and the transfer bench are the first recorded attempt.
     - npn bench (slope_20dvbe_mv_per_k), transfer bench (slope_mv_per_k)
   * - DR-2
     - Every read. A weak vcm source loaded by the CIN and CF plates drifts at
       the sampling edges, so CIN dvcm/dt pushes current into the low npn and
       the read is several degrees off.
     - blocks the error and wake-up rows
     - vcm from a gated rppd string and a follower of under 20 kOhm, all
       plates on vcm from the first power-up cycle.
     - wakeup bench, i_cin_vcm_na (project row vcm_edge_current, 5 nA)
   * - DR-3
     - slow_cold, every read. After power-down the low npn node charges CIN
       from one unit of 1.4 uA and is still tens of mV short at sample 1.
     - blocks the wake-up and error rows
     - Power-up steers nine units to each npn; the steering moves to the
       sample 1 state at auto-zero.
     - sequencer test of the cycle table, wakeup bench at slow_cold
   * - DR-4
     - Parts with mismatch. Each read uses four units, so its gain error is
       0.19 sigma(I)/I and differs from that of the trim read.
     - erodes margin on parts
     - Units of about 800 um2 of gate (sigma(I)/I near 0.07 %), gain trimmed
       on the mean of one pointer cycle.
     - make mismatch: the array alone under 30 samples (worst 0.108 C) and
       the whole channel under four of them (worst -0.130 C) after the
       nine-read trim
   * - DR-5
     - 85 C. A readout zero fitted from nf(T) alone ignores the reverse Early
       effect, re and self-heating, and leaves about 1 C.
     - blocks the error row
     - V0 taken from the npn bench's full dVbe(T) in 1 C steps.
     - npn bench (v0_shift_mv, error_v0_c), readout constant V0
   * - DR-6
     - 27 C. With 8 devices a side the low state is 0.25 uA a device, below the
       fitted range of the npn13G2 model.
     - erodes confidence in every figure
     - 4 devices a side, 0.5 uA each in the low state.
     - npn bench (vbe_low_27_v, vbe_high_27_v)
   * - DR-7
     - enable low for 150 ns between clock edges: the analog part powers down
       but a clocked sequencer never sees it and raises valid on a wrong read.
     - blocks function
     - enable low clears the phase counter and valid at once; its rising edge
       is synchronised; the pointer is kept.
     - sequencer test with a sub-cycle enable pulse
   * - DR-8
     - Every read. valid rising with the chopper return would show the state B
       output, off by about twice the amplifier offset.
     - erodes margin
     - valid four cycles after the chopper returns to state A (29.5 us).
     - wakeup bench, valid_error_c (project row valid_settled, 0.25 C)
   * - DR-9
     - slow_cold transfer. The npn node and the integrator settle in series,
       to 1e-4 to 7e-4 of each step.
     - erodes margin
     - Budget line of 0.05 C for the part that changes with temperature.
     - transfer bench at slow_cold
   * - DR-10
     - CI. The run count was about 68 read-equivalents at up to 3 min a read.
     - erodes the 30 min aim
     - The CPU time of one read and the wall time of CI are measured.
     - README, section on run time
   * - R2-1
     - Every wake-up. The array's gate line carries about 47 pF of hv gate and
       is pulled down only by the 2 uA reference after power-down, so the unit
       currents reach 90 % near 30 us, after sample 1.
     - blocks the error and wake-up rows
     - The gate line is driven by a buffer during power-up (array block), and
       the start-up bench loads the bias with the full array.
     - startup bench, t_side_us (project row unit_settling, 11 us); the
       array is drawn now, so the bench reads the two side currents of nine
       units each outside the array, where the extracted netlist keeps them
   * - R2-2
     - Hold with the ADC connected. With CIN off the summing nodes the feedback
       factor is near 0.65, and an ADC load moves the second pole, so the
       output can ring in the only state that the user reads.
     - erodes margin
     - The port table states the ADC load (2 pF a side at most); the channel
       benches carry it, and the stability bench adds the loaded hold state.
     - stability bench, pm_hold_deg (project row pm_hold, 55 degrees)
   * - R2-3
     - An aborted read. enable falls on the clock edge that advances the
       pointer, some pointer bits load and others do not, and an unused unit
       number results.
     - blocks function
     - The advance request is one flip-flop that enable does not clear, only it
       updates the pointer, and illegal pointer values map to 0.
     - sequencer tests (abort on the advance edge, forced illegal pointer)
   * - R3-1
     - sc_network drew CIN as one 13,333 um2 cap_cmim, beyond the 5,625 um2
       that the kit's DRC allows per MIM device (MIM.g) and the 8 pF of the
       PCell. Unequal squares carried unequal perimeter, so COFF/CF was
       0.30042 and every read 1.8 to 2.3 mV low.
     - blocks drawing, erodes the error row
     - CIN, CF and COFF from one 0.4 pF unit (16.33 um square), 50, 10 and 3
       units a side, each unit a separate instance.
     - caps bench on both sides at every corner (project rows
       cap_ratio_input and cap_ratio_offset, 0.1 %); planted circuit fault
       with one COFF unit on the wrong reference; transfer bench
   * - R3-2
     - Error at fast_hot 0.83 C on one pointer, 0.64 C of it the npn's own
       curvature after V0, a bowl high at both ends. Unit mismatch under
       rotation and COFF/CF mismatch would leave parts near 0.98 C.
     - erodes the error row to nothing
     - A fixed second-order term in the readout, T = Tlin + C2 (Tlin - 27 C)^2,
       with V0 and C2 fitted together on the npn bench at tt and used
       unchanged at every corner; the gain trim at 27 C stays the only trim.
     - npn bench (fit_c2_per_k, error_readout_c at each corner), transfer
       bench at every corner, make mismatch
   * - R3-3
     - vdd at 3.3 V with vdd_logic at 0. Both outputs of every level shifter
       sat near vdd, vdd drew 762 uA, vref was loaded by 430 uA through the
       COFF reference selectors, and a vdd_logic ramp stopped the transient
       near 0.56 V.
     - blocks function and the power-down row in a real power sequence
     - A vdd_logic detector in the vdd domain (supply_detector, 0.15 uA while
       vdd_logic is up, Schmitt trigger so that a slow ramp draws no
       crowbar current) holds every shifter in its power-down state through
       two devices in each shifter.
     - supply bench (project rows logic_absent_current and
       logic_ramp_current, 1 uA at fast_hot), level_shifter bench
   * - R3-4
     - hold raised at 20.1 us and lowered at 27.6 us of a read moved off and
       the steering mid-transfer; Vout was 750.6 mV in place of 61.5 mV and
       valid still rose.
     - blocks function in the test mode
     - hold captured once, at the start of a read.
     - sequencer test "hold" (logic bench), with mutants in the unit tests
   * - R3-5
     - The abort test accepted either pointer for aborts at cycles 112 and
       113, and the Verilator wrapper that the channel runs was never checked.
     - erodes coverage
     - Exact expected pointer for every abort cycle; a testbench of the
       wrapper checks the cycle table, the s0 to s17 order and each input bit.
     - logic bench; planted logic fault (advance flop cleared by enable)
   * - R3-6
     - The stability and noise benches fed the amplifier an ideal 10 uA and
       18 uA into each npn.
     - hides corner effects
     - Both benches share one netlist (benches/loop.inc) that takes iamp and
       vcm from the bias block and steers the array to the real 2 and 34 uA
       states, and they find its operating points as the design note
       "Operating point of the loop benches" gives.
     - stability bench, noise bench
   * - R3-7
     - The noise estimate counted the vcm noise on both CIN plates as
       independent and left out the noise stored on CF when auto-zero opens.
     - misstates a stretch figure
     - The auto-zero state is added, and the bench takes iamp and vcm from
       the bias block. Each sampled term is taken across both sides,
       (a - b) - (c - d), from the .noise totals of the six pairs of its four
       nodes, so the noise common to both sides cancels as in the channel.
       Probes that read the term directly left the operating point singular
       (design note "Probes across both sides of the network"). vcm was not
       filtered further, since it reaches the read only as common mode.
     - noise bench (estimate from .noise)
   * - R3-8
     - At every power-down the CIN plates fell from vcm to vss in nanoseconds
       and pulled both npn nodes to about -0.66 V, forward-biasing the
       collector-substrate junction.
     - reliability, substrate injection
     - The plate pull-downs are current limited (0.25 us ramp) and the npn
       ties are 8/0.45 um (about 4 mS), so the nodes stay above -50 mV.
     - wakeup bench, v_npn_min_v (project row npn_node_min, -0.1 V)
   * - R3-9
     - .ci/run installed ngspice and Icarus but not Verilator, which the
       channel decks co-simulate.
     - CI on a fresh machine
     - .ci/run installs Verilator and KLayout too where they are missing.
     - .ci/run
   * - R3-10
     - A 150 ns enable pulse at fast_hot. A plate ramp slow enough for weak
       ties would still hold charge when the read restarts.
     - reliability, unseen by the junction row
     - The ramp ends within 0.25 us, before the read can restart.
     - wakeup bench, which now holds a 150 ns enable pulse between its reads
       (project row npn_node_min)
   * - R3-11
     - A vdd_logic dip that forces the shifters while the flip-flops keep
       their state left valid high on an output at vss, or let a corrupted
       integral through.
     - blocks function in a brown-out
     - The detector also clears the sequencer like enable low (supply_ok).
     - supply bench with dips in transfer 1 and after valid (project rows
       dip_restart and dip_read); sequencer test "supply"
   * - BG-1
     - Reference read at tt. off falls at cycle 66 and stays low, so each
       side's COFF moves by Vref in opposite directions and the output is
       -2 (COFF/CF) Vref, about -0.720 V, not -0.36 V. A trim aimed at
       -0.36 V drives the code to a rail.
     - blocks function
     - The reference read's target is -2 (COFF/CF) Vref = -0.720 V, the
       temperature follows from Vout - 2 R, and the datasheet states the ADC
       span down to -0.75 V.
     - wakeup bench, whose second read is a reference read (project row
       reference_read at every corner); sequencer test "reference read"
   * - BG-2
     - Production trim on one reference read. One read carries 0.7 to
       0.8 mV rms referred to Vref against a 1.2 mV step, so one read per
       decision leaves up to about 2.9 mV (0.15 C at -40 C).
     - erodes margin
     - Each code is decided on the mean of 32 reference reads, with 3 sigma
       of that mean in the budget. Paired use takes R averaged over at
       least 16 reads.
     - datasheet trim procedure; noise bench, reference read figure
   * - BG-3
     - CI time. A clean run took 175 to 178.5 CPU-min, and a reference bench
       of three reads, a trim search by reference reads and the bandgap in
       every read would have added about 50.
     - blocks the CI time aim
     - The transfer bench takes its code from the bandgap alone at 27 C and
       reads the channel once at each corner, the reference read is the
       wakeup bench's second read, the model bench runs no channel read,
       the simulated array drops its 23 shorted dummies, and the channel
       benches but the supply bench take a truncation tolerance of 3.
     - CI wall and CPU time in the README
   * - BG-4
     - A vdd_logic dip to 0.3 V leaves the trim flip-flops below their
       characterised range, so a part trimmed to code 4 may come back at 36,
       38 mV or 1.96 C off at -40 C, with valid high.
     - blocks function
     - A code-written flag, cleared by rst_n or supply_ok low and set by
       trim_write, holds valid low while it is clear.
     - sequencer test "dip without a trim write"
   * - BG-5
     - A first-order bandgap bows by about 1.7 mV at -40 C and 1.35 mV at
       85 C. V0 and C2 absorb it on the transistors, but a model with a
       fixed Vref would differ from them by about 0.3 C.
     - blocks model_agreement
     - The model carries Vref(T, code) fitted from the bandgap's own bench
       at each corner and runs at the transistor reads' code.
     - transfer bench (model_agreement), model bench (model_sweep)
