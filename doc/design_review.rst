.. ----------------------------------------------------------------------------
.. design_review.rst    review findings of the channel and their cover
.. ----------------------------------------------------------------------------

=====================================
hacdietempsense design review record
=====================================

1. Findings
===========

The channel plan was reviewed twice by reading the requirements, the plan, the
seed paper and the kit's model files, with arithmetic and no simulation. Every
finding is listed below with the case that fails, its severity, the fix taken
or the reason for none, and the bench, test or run that covers it. Figures of
the runs are given in the datasheet, with the run that made each.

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
     - make mismatch (not yet run; listed as pending)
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
     - datasheet, section on run time
   * - R2-1
     - Every wake-up. The array's gate line carries about 47 pF of hv gate and
       is pulled down only by the 2 uA reference after power-down, so the unit
       currents reach 90 % near 30 us, after sample 1.
     - blocks the error and wake-up rows
     - The gate line is driven by a buffer during power-up (array block), and
       the start-up bench loads the bias with the full array.
     - startup bench, t_unit_us (project row unit_settling, 11 us)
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
