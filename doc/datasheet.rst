.. ----------------------------------------------------------------------------
.. datasheet.rst    datasheet of the die-temperature sensor channel
.. ----------------------------------------------------------------------------

===============================================
hacdietempsense die-temperature sensor channel
===============================================

IHP SG13G2, sg13_hv devices on 3.0 to 3.6 V, logic at 1.2 V.

Unless a figure says otherwise, it comes from the sign-off run that CI made on
a clean clone of commit 1646aff (``make test``, section 13 of the README), and
every table names where its figures come from. *Extracted* means the drawn
current array and npn pair as extracted from their layouts with every other
block from its schematic (signoff labels such figures "schematic", since not
every block is drawn), *model* means the real-number model of section 9.

1. Description
==============

hacdietempsense is a duty-cycled die-temperature sensor channel for a
low-power radio transceiver. Firmware enables it between bursts, the channel
runs one read of about 30 us, and the radio's ADC samples a differential
output voltage from which the die temperature follows after one PTAT gain
trim at 27 C. The channel is then powered down and draws under 0.2 uA.

Two diode-connected npn13G2 groups (Q1 and Q2, four devices each) are
switched in opposite phase between 2 and 34 uA (17:1) by an 18-unit PMOS
current array. Each side sees only its own two currents, so the pair needs no
matching, and the isolated collector removes current-gain error. A chopped,
fully differential switched-capacitor integrator (CIN = 5 CF, built from equal
0.4 pF units) sums four dVbe steps, and offset-subtraction capacitors fed from
vref centre the output. Each of the four steps of a read takes its low
current from a different unit, and the unit pointer advances by four every
read, so all 18 units serve in turn. A SystemVerilog sequencer at 4 MHz drives
power-up, auto-zero, chopping and rotation through level shifters, and a
detector in the vdd domain holds the channel in power-down while vdd_logic is
absent or low.

The block diagram below shows the seven leaf blocks, one SPICE file each
under ``circuits/``.

.. code-block:: text

    vdd_logic                vdd (3.0 to 3.6 V)
       |                        |
    +--+--------------+   +-----+----------------+      +------------------------+
    | sequencer       |   | bias                 |      | array (drawn)          |
    | (SystemVerilog) |   | beta multiplier,     |----->| 18 cascoded 2 uA units |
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

2. Ports
========

The channel has the following ports. Inputs reach it through the radio's own
drivers; the benches feed them through 1 kOhm with 2 ns edges.

.. list-table::
   :header-rows: 1
   :widths: 14 12 22 52

   * - Port
     - Direction
     - Level
     - Function
   * - vdd, vss
     - supply
     - 3.0 to 3.6 V
     - analog supply and ground
   * - vdd_logic
     - supply
     - 1.08 to 1.32 V
     - sequencer and level-shifter inputs; below the detector trip (0.50 to
       0.69 V) the channel is held in power-down and the read restarts once
       it returns
   * - clk
     - input
     - vdd_logic
     - 4 MHz sequencer clock
   * - rst_n
     - input
     - vdd_logic
     - sequencer reset, low active, clears the unit pointer
   * - enable
     - input
     - vdd_logic
     - high starts a read; low powers the analog part down at once
   * - hold
     - input
     - vdd_logic
     - test mode, taken once at the start of a read: steering and offset
       references frozen, every other phase runs
   * - vref
     - input
     - 1.200 V
     - offset-subtraction reference
   * - outp, outn
     - output
     - vcm plus or minus 0.4 V
     - differential output, valid while valid is high; ADC load at most 2 pF
       a side, acquisition at least 0.5 us
   * - valid
     - output
     - vdd_logic
     - output valid until enable falls

3. Operation and timing
=======================

A read starts on the third clock edge after enable rises (two synchroniser
stages) and counts 250 ns cycles from there. Every switch change is
break-before-make with one cycle of gap, and each current reversal comes one
cycle after the CIN plates reach the summing nodes. The phases are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 14 8 10 68

   * - Phase
     - Cycles
     - Ends at
     - Action
   * - power-up
     - 32
     - 8 us
     - bias starts, nine units to each npn, all plates on vcm, amplifier in
       unity gain
   * - auto-zero
     - 16
     - 12 us
     - offset stored on CF, steering to the sample 1 state (unit p low on Q1)
   * - sample 1
     - 16
     - 16 us
     - CIN right plates on vcm
   * - transfer 1
     - 16
     - 20 us
     - CIN to the summing nodes, then Q1 high and Q2 low on unit p+1, COFF
       references switched, chopper A
   * - sample 2
     - 16
     - 24 us
     - CIN right plates on vcm, Q2 low moves to unit p+3, chopper B
   * - transfer 2
     - 16
     - 28 us
     - CIN crossed to the summing nodes, then Q1 low on unit p+2 and Q2 high,
       COFF references switched back
   * - hold
     - until enable falls
     -
     - CIN on vcm, chopper back to A, valid from 29.5 us, pointer p advanced
       by 4 modulo 18

enable low clears the read at once, without a clock, and so does the
detector's supply_ok. The pointer survives both, so a read aborted after the
pointer request of cycle 112 still advances it. hold is sampled once, when
the count starts, and a change in the middle of a read acts on the next one.
A sub-cycle enable pulse restarts the read. At power-down the CIN plates are
pulled to vss through current-limited switches within 0.25 us while ties
hold the npn nodes above -0.1 V.

Figure 1 shows one read at 27 C from enable to valid (transistors, extracted,
typical corner, the model bench's 27 C read).

.. image:: read_waveform.png

4. Readout and trim
===================

The output is Vout = outp - outn = 20 dVbe - Voff with Voff = 4 (COFF/CF)
vref. The temperature is read as

.. code-block:: text

    Tlin = G (Vout + V0) - 273.15 C,   G = 300.15 K / (Vout(27 C) + V0)
    T    = Tlin + C2 (Tlin - 27 C)^2

The gain G is trimmed once per part at 27 C. In production it is taken on the
mean of one pointer cycle, nine reads at 27 C, in which every unit serves
twice. V0 and C2 are constants of the design, the same for every part and
corner. They were fitted together on the npn bench's dVbe(T) at tt (``make
v0``), and the second-order term is zero at 27 C, so the trim sets G alone.
The constants are listed below and coded in ``benches/readout.py``.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Constant
     - Value
     - Origin
   * - Voff
     - 1.440 V
     - 4 x 3/10 x 1.200 V
   * - V0
     - Voff + 71.0 mV
     - npn bench at tt
   * - C2
     - -1.644e-4 /K
     - npn bench at tt
   * - Output slope
     - 5.25 mV/K
     - transfer bench, section 5

5. Electrical characteristics
=============================

The table gives every row of the specification at the three sign-off corners
(tt: 3.3 V, 27 C; slow_cold: ss, 3.0 V, -40 C, passives and HBT wcs;
fast_hot: ff, 3.6 V, 85 C, bcs), from the CI run of commit 1646aff. Channel
figures are extracted, model figures come from the model bench.

.. list-table::
   :header-rows: 1
   :widths: 30 14 11 11 11 12 11

   * - Row
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - Source
     - Bench
   * - Error after the 27 C trim, -40 to 85 C
     - within 1.0 C (stretch 0.5 C)
     - 0.083 C
     - 0.039 C
     - 0.107 C
     - extracted
     - transfer
   * - Slope before trim
     - 4.785 to 4.981 mV/K
     - 5.251
     - 5.249
     - 5.252
     - extracted
     - transfer, unmet
   * - Residual offset, referred to one dVbe, 30 samples
     - mean + 3 sigma within 50 uV
     - -14.5 uV
     -
     -
     - extracted
     - offset
   * - Wake-up to output within 0.25 C
     - 40 us
     - 30.15 us
     - 30.15 us
     - 30.15 us
     - extracted
     - wakeup
   * - Active current from vdd
     - 350 uA
     - 218.8 uA
     -
     -
     - extracted
     - wakeup
   * - Power-down current from vdd, 3.0 and 3.6 V
     - 1 uA
     -
     -
     - 0.126, 0.187 uA
     - extracted
     - powerdown
   * - Power-down current from vdd_logic
     - reported
     -
     -
     - 0.30 uA
     - extracted
     - powerdown
   * - Largest npn junction voltage
     - 1.5 V
     - 0.74 V
     - 0.82 V
     - 0.67 V
     - extracted
     - wakeup
   * - Phase margin, auto-zero
     - 55 deg
     - 66.9
     - 66.8
     - 66.5
     - extracted
     - stability
   * - Phase margin, transfer
     - 55 deg
     - 114.1
     - 112.5
     - 114.0
     - extracted
     - stability
   * - Phase margin, common-mode loop
     - 50 deg
     - 74.6
     - 74.8
     - 74.3
     - extracted
     - stability
   * - Bias start-up to 90 % current
     - 10 us
     - 0.30 us
     - 0.36 us
     - 0.28 us
     - extracted
     - startup
   * - Noise per conversion, estimate from .noise
     - 0.05 C rms (stretch)
     - 0.081 C
     - 0.068 C
     - 0.092 C
     - extracted
     - noise, unmet
   * - Model against transistors at -40, 27, 85 C
     - 0.2 C
     - 0.043 C
     - 0.059 C
     - 0.056 C
     - model
     - model
   * - Model error after trim, 1 C steps
     - 1.0 C
     - 0.124 C
     - 0.098 C
     - 0.159 C
     - model
     - model
   * - Sequencer testbench failures, reset unknowns
     - 0
     - 0, 0
     -
     -
     - RTL
     - logic
   * - Sequencer slack at the slow and fast Liberty corners
     - 0 ns
     - 0.546, 0.193 ns
     -
     -
     - routed
     - flow
   * - Sequencer routing and antenna violations
     - 0
     - 0, 0
     -
     -
     - routed
     - flow

Figure 2 gives the trimmed error of the model in 1 C steps at the three
corners, with the transistor reads at -40, 27 and 85 C on it (model bench,
CI run of commit 1646aff).

.. image:: error_over_temperature.png

The channel also holds the rows of its design review, listed in section 2 of
the README with their figures from the same run.

6. Mismatch and crossings
=========================

``make mismatch`` runs the array alone at tt under 30 fixed mismatch samples.
For each sample the 18 unit currents give the gain of every read of one
pointer cycle, the gain is trimmed on the mean of the nine reads at 27 C, and
every read of the cycle at -40 and 85 C is read through the design's V0 and
C2. The worst error of a sample was 0.108 C, with a mean of 0.061 C and a
sigma of 0.065 C (extracted array, run of ``python3 mismatch/mismatch.py
--channels 0`` on the array of commit 1646aff, which gave the same figures as
the run on commit 32e3808). Figure 3 shows each sample.

.. image:: mismatch_spread.png

The same command runs the whole channel under four of the samples, with the
kit's mismatch in every device: nine reads at 27 C trim the gain, and three
reads each at -40 and 85 C follow with the pointer rotating as in use. The
four sampled channels stayed within 0.130 C of the true temperature (worst
-0.130 C, nominal +0.083 C), and read by read within 0.070 C of the nominal
channel (run of ``make mismatch`` on commit 32e3808, extracted).

``make crossings`` runs the shortest bench of each block at seven corners
beyond the three of sign-off. Every row was met at every crossing (run on
commit 32e3808). At the fs_hot crossing (fs, 3.0 V, 85 C) the stability bench
finds no operating point in auto-zero without thermal nodesets on the npn13G2
(section 12).

7. Noise
========

ngspice has no periodic noise analysis, so the noise per conversion is an
estimate from ``.noise`` of the sampling and transfer configurations, summed
per read with each sampled term taken differentially and the noise stored on
CF at the end of auto-zero included. The estimate is 0.081, 0.068 and
0.092 C rms at tt, slow_cold and fast_hot (extracted, noise bench). The
amplifier's own noise in transfer is the largest term, and the stretch limit
of 0.05 C is not met.

8. Power-down
=============

With enable low the bias, the vcm string and follower, the start-up circuit,
the array and the amplifier are all gated. At fast_hot the channel draws
0.126 uA from vdd at 3.0 V and 0.187 uA at 3.6 V, of which the vdd_logic
detector takes 0.15 uA, and 0.30 uA from vdd_logic (extracted, powerdown
bench, averaged over the last 10 us of 50 us disabled). With vdd_logic absent
the channel draws 0.027 uA from vdd, and 0.50 uA averaged over a 10 us
vdd_logic ramp (supply bench, fast_hot).

9. Model
========

``model/tempsense_model.sv`` is a real-number SystemVerilog model of the
channel with the channel's ports (supplies, vref and the die temperature as
reals) around the sequencer RTL itself. Its analog core follows the sequencer
lines event by event:

- The current of each npn side is the sum of the units steered to it, each
  unit with its own current, a common temperature coefficient and the units'
  output conductance against the node voltage.
- Each side's node sits at Vbe(I) = Vbe(Ilow) + n(T) (kT/q) ln(I/Ilow) +
  re(T) (I - Ilow), with the ideality n(T) and the series resistance re(T)
  fitted as cubics in T - 27 C for each side.
- The input and reference plates are taken when the sampling switches open,
  and each transfer adds CIN/CF times the step of its npn node and COFF/CF
  times the step of its reference plate, with the p and n capacitors of the
  straight and crossed transfers kept apart.
- The amplifier is ideal. Its loop gain in transfer, about 26,000 at 10 Hz
  (stability bench, tt), moves a step by 4e-5, a gain error that the trim
  removes, and the corner runs carry no mismatch, so no offset is left for
  the chopper to cancel. The switches' charge injection is not carried
  either, which leaves up to 0.19 C of difference before trim (table below).

The model bench (``benches/model.py``, one command) runs at each corner, on
the sign-off header and netlist of that corner, the npn bench and a second
npn deck at 1.25 times its currents, the array on its bias block at -40, 27
and 85 C with each unit low in turn, the capacitor bench and the detector
bench. ``model/fit.py`` fits the parameters from those runs alone and writes
them as a SystemVerilog package, the model reads from reset at every 1 C step
from -40 to 85 C in Icarus, and the channel's transistor reads at -40, 27 and
85 C run side by side. The agreement is the difference of the temperatures
read, model against transistors, each after its own gain trim at 27 C. The
table gives the model bench's figures.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (model bench, CI run of commit 1646aff)
     - tt
     - slow_cold
     - fast_hot
   * - Agreement after the 27 C trim, worst of -40, 27, 85 C
     - 0.043 C
     - 0.059 C
     - 0.056 C
   * - Difference before trim, read through the transistors' gain
     - -0.120 C
     - -0.067 C
     - -0.192 C
   * - Model error after trim, worst in 1 C steps
     - 0.124 C at 85 C
     - 0.098 C at 85 C
     - 0.159 C at 85 C
   * - Unit current at 27 C
     - 2.122 uA
     - 1.847 uA
     - 2.469 uA

The committed ``model/tempsense_parameters.svh`` holds the typical corner's
parameters for the sequencer testbench (``make model-parameters``).

10. Sequencer
=============

The sequencer (``rtl/sequencer.sv``) is synthesisable SystemVerilog. Its
self-checking testbenches run in Icarus (``benches/logic.py``). One set checks
the sequencer alone against the cycle table. The other runs it inside the
model and checks every line of every read against the table, the pointer over
a full cycle of nine reads, valid only on an output that no longer moves and
that reads within 0.5 C of the model's temperature after a 27 C trim, and the
mode changes: a 150 ns enable pulse, an abort in each phase, hold changed in
the middle of a read, enable raised again during power-down and vdd_logic
dips below the detector trip. The reset test fails on any unknown output.

The sequencer goes through the stock OpenROAD flow on sg13g2_stdcell
(``flow/run.sh``, ``make flow``) at the slow (1.08 V, 125 C) and fast (1.32 V,
-40 C) Liberty corners with a 5 % derate on every cell and net delay, on a
150 by 150 um die. The flow's own final report session gives the worst slack
of each corner, and the route reports give the violations, as listed in
section 5.

11. Layout
==========

The current array and the npn pair are drawn by one KLayout script each from
the kit's pmosHV, nmosHV and rppd PCells and the npn13G2 cell of sg13g2_pr.gds.
Both pass DRC and LVS, and the channel simulates their extracted netlists.
The table gives their figures from the CI run of commit 1646aff.

.. list-table::
   :header-rows: 1
   :widths: 16 22 14 12 36

   * - Block
     - Size
     - Area
     - DRC, LVS
     - Block row, worst
   * - array
     - 296.4 x 179.2 um
     - 53,129 um2
     - 0, match
     - side current against nine times the reference, 0.263 % at slow_cold
       (limit 0.5 %)
   * - npn_pair
     - 44.2 x 30.8 um
     - 1,363 um2
     - 0, match
     - 17:1 dVbe over (kT/q) ln 17, 1.035 at fast_hot (limit 1.00 to 1.05)

The array places its 18 units and the reference in a 4 by 5 grid inside a
ring of dummy units, units 2j and 2j+1 point-symmetric about the centre. The
npn pair interleaves its eight devices as 1212 over 2121 inside a ring of 16
dummies.

.. image:: array_layout.png

.. image:: npn_pair_layout.png

12. Open items
==============

The items below are open and stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Item
     - Status
   * - Slope before trim
     - 5.25 mV/K against 4.883 mV/K within 2 %. The npn13G2 model's nf and its
       temperature coefficient set it, and three recorded attempts show it
       out of reach within 17:1, four samples and 5:1.
   * - Noise, stretch
     - 0.081 C rms at tt against 0.05 C.
   * - Stability at fs, 3.0 V, 85 C
     - The auto-zero state finds no operating point at this crossing because
       of the npn13G2's self-heating node. signoff renames the extracted
       pair's inner nodes, so the bench cannot start them by nodesets of its
       own. With those nodesets in the pair's netlist every margin was met
       (67.7 deg in auto-zero).

A bandgap reference for vref and a trim register are later work.
