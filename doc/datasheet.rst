.. ----------------------------------------------------------------------------
.. datasheet.rst    datasheet of the die-temperature sensor channel
.. ----------------------------------------------------------------------------

===============================================
hacdietempsense die-temperature sensor channel
===============================================

IHP SG13G2, sg13_hv devices on 3.0 to 3.6 V, logic at 1.2 V.

Unless a figure says otherwise, it comes from the sign-off run that CI made on
a clean clone of commit 6aa7ae2 (``make test``,
section 4 of the README), and every table names where its figures come from.
The later CI run of commit 13275ef, whose channel benches take a truncation
tolerance of 3, gave every row's figure within 0.5 % of that run but for the
ADC load and valid-settling rows, which the README's results give from it.
*Extracted* means the drawn current array and npn pair as extracted from their
layouts with every other block from its schematic (signoff labels such figures
"schematic", since not every block is drawn), *schematic* means every block
from its schematic, and *model* means the real-number model of section 13. The
figure of every row of the specification and of the project's own rows is
given once, in the results of section 2 of the README, and is not repeated
here.

1. Description
==============

hacdietempsense is a duty-cycled die-temperature sensor channel for a
low-power radio transceiver. Firmware enables it between bursts, the channel
runs one read of about 30 us, and the radio's ADC samples a differential
output voltage from which the die temperature follows after one PTAT gain
trim at 27 C. The channel is then powered down.

Two diode-connected npn13G2 groups (Q1 and Q2, four devices each) are
switched in opposite phase between 2 and 34 uA (17:1) by an 18-unit PMOS
current array. Each side sees only its own two currents, so the pair needs no
matching, and the isolated collector removes current-gain error. A chopped,
fully differential switched-capacitor integrator (CIN = 5 CF, built from equal
0.4 pF units) sums four dVbe steps, and offset-subtraction capacitors (COFF)
switched from an on-chip bandgap reference centre the output. Each of the four
steps of a read takes its low current from a different unit, and the unit
pointer advances by four every read, so all 18 units serve in turn.

The bandgap's level is set by a 6-bit trim register. The code is found once
per part at 27 C from reference reads, in which the channel outputs a fixed
multiple of vref through the same ADC. A SystemVerilog sequencer at 4 MHz
holds the trim register and drives power-up, auto-zero, chopping and rotation
through level shifters, and a detector in the vdd domain holds the channel in
power-down while vdd_logic is absent or low. The block diagram is given in
section 1 of the README.

2. Ports
========

The channel has the following ports. Inputs reach it through the radio's own
drivers, and the benches feed them through 1 kOhm with 2 ns edges.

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
     - sequencer and level-shifter inputs. Below the detector trip the
       channel is held in power-down, the code-written flag is cleared, and
       the read restarts once the supply returns.
   * - clk
     - input
     - vdd_logic
     - 4 MHz sequencer clock
   * - rst_n
     - input
     - vdd_logic
     - sequencer reset, low active, clears the unit pointer and the
       code-written flag and resets the trim register
   * - enable
     - input
     - vdd_logic
     - high starts a read, low powers the analog part down at once
   * - hold
     - input
     - vdd_logic
     - test mode, taken once at the start of a read: steering and offset
       references frozen, every other phase runs
   * - ref_read
     - input
     - vdd_logic
     - test mode, taken once at the start of a read: the read gives
       -2 (COFF/CF) Vref instead of the temperature
   * - trim[5:0]
     - input
     - vdd_logic
     - Vref trim code, loaded by trim_write
   * - trim_write
     - input
     - vdd_logic
     - high on a clock edge loads trim[5:0] into the trim register
   * - outp, outn
     - output
     - vcm plus or minus 0.4 V
     - differential output, valid while valid is high. ADC load at most 2 pF
       a side, acquisition at least 0.5 us.
   * - valid
     - output
     - vdd_logic
     - output valid until enable falls

vref is generated on chip (section 6) and is not a port.

3. Registers
============

The sequencer holds two registers of its own in the vdd_logic domain, listed
below. Both are clocked by clk.

.. list-table::
   :header-rows: 1
   :widths: 16 8 14 62

   * - Register
     - Bits
     - Reset
     - Function
   * - trim register
     - 6
     - 32, by rst_n
     - Vref trim code. Loaded from trim[5:0] on a rising clk edge with
       trim_write high. Kept through power-down, enable low and vdd_logic
       dips, since only rst_n resets it. The code is applied to the bandgap
       at the start of the next read and held for that read. The six code
       lines are low whenever the read is cleared, like every other line, so
       their shifters rest low through vdd_logic ramps.
   * - code-written flag
     - 1
     - 0, by rst_n
     - Set by trim_write on a rising clk edge. Cleared at once by rst_n low
       or by a vdd_logic dip below the detector trip (supply_ok low). The
       flag is taken at the start of a read, and valid stays low in a read
       that starts with the flag clear (design review BG-4).

A dip of vdd_logic below the flip-flops' characterised range can leave any
code in the trim register, and nothing at the ports would show it, which is
why such a dip clears the flag. Firmware must write the code after every reset
and after any read that does not end in valid. trim_write and trim[5:0] are
synchronous to clk and must settle within 50 ns of the clock edge that
launches them.

4. Operation and timing
=======================

A read starts on the third clock edge after enable rises (two synchroniser
stages) and counts 250 ns cycles from there. hold, ref_read, the trim code and
the code-written flag are taken once, on that edge, so a change or a trim
write in the middle of a read acts on the next one. Every switch change is
break-before-make with one cycle of gap, and each current reversal comes one
cycle after the CIN plates reach the summing nodes. The phases of a
temperature read are listed below.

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
     - bias and bandgap start, nine units to each npn, all plates on vcm,
       amplifier in unity gain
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

In a reference read (ref_read high at the start of the read) the array
steering stays in its sample 1 state for the whole read, and off falls at
cycle 66 as in a temperature read but stays low through transfer 2 and hold,
so COFF switches in transfer 1 only. The chopper, the CIN transfers, auto-zero
and valid run as in a temperature read, so the amplifier's residual offset
cancels in the same way. Each side's COFF moves by Vref in opposite
directions, and the output is R = -2 (COFF/CF) Vref, about -0.720 V
differential with each output 0.36 V from vcm. With hold and ref_read both
high the read is a hold read. The pointer advances on every read, reference
and hold reads included.

enable low clears the read at once, without a clock, and so does the
detector's supply_ok. The pointer survives both, so a read aborted after the
pointer request of cycle 112 still advances it. A sub-cycle enable pulse
restarts the read. At power-down the CIN plates are pulled to vss through
current-limited switches within 0.25 us while 8/0.45 um ties hold the npn
nodes above -0.1 V, also through a 150 ns enable pulse. While vdd_logic is
absent or below the detector trip, every level shifter is held in its
power-down state and the sequencer is cleared.

Figure 1 shows one temperature read at 27 C from enable to valid (extracted,
typical corner, the transfer bench's 27 C read in the CI run of commit
6aa7ae2, drawn by ``doc/plots.py``).

.. image:: read_waveform.png

5. Readout and trim
===================

The output of a temperature read is Vout = outp - outn = 20 dVbe - Voff, with
Voff = 4 (COFF/CF) Vref. The temperature is read as

.. code-block:: text

    Tlin = G (Vout + V0) - 273.15 C,   G = 300.15 K / (Vout(27 C) + V0)
    T    = Tlin + C2 (Tlin - 27 C)^2

The gain G is trimmed once per part at 27 C. V0 and C2 are constants of the
design, the same for every part and corner. ``make v0`` fits them together at
tt on the npn bench's dVbe(T) and the bandgap trim bench's Vref(T) at its
trim code, so that they absorb the bandgap's curvature as well as the npn's.
The second-order term is zero at 27 C, so the trim sets G alone. The
constants are listed below and coded in ``benches/readout.py``.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Constant
     - Value
     - Origin
   * - Voff
     - 1.440 V
     - 4 x 3/10 x 1.200 V, at the trimmed Vref
   * - V0
     - Voff + 71.07 mV
     - ``make v0``, npn and bandgap trim benches at tt
   * - C2
     - -2.243e-4 /K
     - ``make v0``, npn and bandgap trim benches at tt
   * - Vref bow, b1 to b3
     - -1.274e-6 V/K, -2.585e-7 V/K2, 1.775e-10 V/K3
     - ``make v0``, bandgap trim bench at tt, Vref(T) - Vref(27 C) as a cubic in
       T - 27 C, which the transfer bench takes out of its drift figure

Each part is trimmed at 27 C through the radio's own ADC, in two steps.

1. The Vref code is chosen so that the mean of 32 reference reads equals its
   target, -0.720 V. The target is read through the same ADC as the
   temperature reads, which also moves the ADC's gain error out of Voff. One
   reference read is too noisy to decide a 1.2 mV step (section 11), hence
   the mean.
2. The gain G is then trimmed on the mean of nine temperature reads, one
   pointer cycle in which every unit serves twice.

The radio's ADC must therefore span -0.75 V differential for the reference
reads as well as -0.29 to +0.37 V for the temperature reads.

Two ways of use follow. With the trimmed Vref alone, each temperature read
gives T through G, V0 and C2 as above. Alternatively, firmware pairs its
temperature reads with a reference read R averaged over at least 16 reads.
Since Voff = -2 R, 20 dVbe = Vout - 2 R, and the temperature follows from

.. code-block:: text

    Tlin = G (Vout - 2 R + V0 - Voff) - 273.15 C

with G trimmed the same way, so Vref and its drift drop out of the result.
The bandgap's curvature drops out with them, so paired use takes V0 - Voff
and C2 as fitted on the npn bench alone (section 7). The table gives the
error after the 27 C trim and the noise per conversion each way.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Use
     - Error after the 27 C trim
     - Noise per conversion
   * - Trimmed Vref alone
     - The README's row "Error after 27 C trim" (transfer bench, extracted)
     - The README's noise row (noise bench, extracted)
   * - Paired with R over 16 reads
     - 0.124, 0.098 and 0.159 C at tt, slow_cold and fast_hot (model bench,
       model)
     - Not run for paired use. One reference read carries 433, 357 and
       499 uV rms at the output at tt, slow_cold and fast_hot (noise bench,
       extracted, section 11)

6. Bandgap
==========

The bandgap (``circuits/bandgap.sp``) generates vref for the COFF reference
switches from npn13G2 devices at two current densities and rppd resistors,
with its own start-up and power-down. It is simulated from its schematic.

Q1 is four npn13G2 devices and Q2 thirty-two, each a separate instance so
that the kit's 10 % area spread of each averages out, at a current density
ratio of about 31. A PMOS mirror with 0.2 V source resistors feeds both, and
a cascoded PMOS-input amplifier holds Q1's node equal to the top of the dVbe
resistor in the Q2 branch. The trim is a 6-bit PTAT current DAC in the Q1
branch: bits 1 to 5 are sources on the mirror's gate, each steered by an hv
NMOS pair either through the 5.1 kOhm trim resistor or past it, so Q1 carries
the same current at every code and no switch resistance enters the tap, and
bit 0 shorts a 98 Ohm resistor. The tap feeds an RC filter (52 kOhm, 8.4 pF)
and an NMOS-input buffer with an NMOS follower and a gain of 1.150, whose
output is decoupled by 16.8 pF. Two followers lift the core and the buffer
out of their zero states at start-up. The cell holds 49 MOS, 36 npn13G2 and
17 rppd, since it is simulated inside every channel read (design note
"Bandgap trim by a current DAC").

The 6-bit code from the trim register reaches the bandgap through six level
shifters at the start of each read. A step is about 1.2 mV (0.1 %) and the
code is monotonic over its 64 values, so a trimmed Vref lies within 0.6 mV of
its target. The code nearest 1.200 V at 27 C must lie within 4 to 59 at every
corner and under mismatch, which keeps four codes to spare at each end for
the untrimmed spread.

The bandgap starts at the rising edge of pwr, together with the bias but
without needing it. Vref must be within 0.1 mV of its final value when the
sampling switches open before COFF first switches (cycle 64, 16.0 us into the
read) at every corner. With pwr low the bandgap draws leakage only, and its
npn junctions, like the pair's, never see more than 1.5 V.

Each transfer switches COFF (three 0.4 pF units, 1.2 pF a side) between vref
and vss. One side's COFF connects to vref while the other's leaves it, which
draws about 1.44 pC a switching. The charge that ends up on CF is set by vref
at the end of the transfer phase, so vref must be back within 0.05 mV of its
settled value 3.0 us after the switching, 0.25 us before the phase ends. An
output stage of low impedance with a decoupling capacitor sized from this
kick holds it there.

Voff = 1.2 Vref enters the temperature at full weight. A constant Vref error d
leaves 1.2 d (T - 27 C) / (Vout(27 C) + V0) after the gain trim, 0.051 C per mV
at -40 C and 0.044 C per mV at 85 C, which is why vref is trimmed. A change of
Vref with temperature is not seen by the trim and costs about 0.23 C per mV.
The systematic curvature of Vref at tt is absorbed by V0 and C2 (section 5),
and what is left at the other corners and under mismatch must stay within
0.5 mV (0.12 C). Vref's noise enters all four COFF transfers of a read with
the same sign, so its low-frequency part reaches the output 1.2 times. It is
budgeted at about 90 uV rms in the band that a read sees, 0.02 C rms at the
output. The bandgap adds at most 60 uA at tt to the channel's active current.

The table gives the bandgap's figures beyond the rows of the README's results
(bandgap and bandgap_trim benches, schematic, and the transfer bench for the
drift left after V0 and C2).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Vref at 27 C, code 32
     - 1.1990 V
     - 1.2049 V
     - 1.1955 V
   * - Largest step over the 64 codes
     - 1.218 mV
     - 1.226 mV
     - 1.235 mV
   * - Vref(-40 C) - Vref(27 C) at the trim code
     - -1.129 mV
     - -1.224 mV
     - -1.074 mV
   * - Vref(85 C) - Vref(27 C) at the trim code
     - -0.909 mV
     - -0.826 mV
     - -0.932 mV
   * - Largest Vref change from 3.0 to 3.6 V at 27 C
     - 0.671 mV
     - 0.625 mV
     - 0.646 mV
   * - Vref noise as a read's four samples see it (over 100 Hz to 10 MHz)
     - 73.6 uV rms (139.2 uV over 100 Hz to 10 MHz)
     - 60.1 uV rms (112.2 uV)
     - 86.6 uV rms (165.8 uV)
   * - Vref drift left after V0 and C2, worst of -40 and 85 C
     - -0.0001 mV
     - -0.095 mV
     - +0.055 mV

7. npn pair
===========

Each side of the pair is four separate npn13G2 devices (Nx = 1) in parallel.
The npn bench (``signoff sim signoff/tempsense.toml npn --corner CORNER``)
drives each side with both currents and sweeps -40 to 85 C in 1 C steps. The
table gives its figures from the extracted pair in the CI run of commit
1646aff. The last row, with the design's V0 and C2, was not run at these
three corners, and section 10 gives it at the seven crossings.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - dVbe at 27 C, 17:1
     - 75.22 mV
     - 75.29 mV
     - 75.16 mV
   * - Vbe at 2 uA (0.5 uA a device), 27 C
     - 0.6470 V
     - 0.6549 V
     - 0.6409 V
   * - Vbe at 34 uA, 27 C
     - 0.7222 V
     - 0.7302 V
     - 0.7160 V
   * - Slope of 20 dVbe, -40 to 85 C
     - 5.242 mV/K
     - 5.241 mV/K
     - 5.244 mV/K
   * - Worst error after trim, pure PTAT readout (V0 = Voff, C2 = 0)
     - 3.32 C
     - 3.26 C
     - 3.39 C
   * - Worst error after trim, best V0 alone
     - 0.64 C
     - 0.64 C
     - 0.63 C
   * - V0 - Voff and C2 fitted on the npn alone at this corner
     - 71.0 mV, -1.644e-4 /K
     - 69.3 mV, -1.651e-4 /K
     - 72.7 mV, -1.637e-4 /K
   * - Worst error after trim with the design's V0 and C2
     - not run
     - not run
     - not run

The curvature of dVbe comes from the model's nf(T), which the hbt corners do
not move, so constants fitted at tt hold at the other corners (the npn alone
left 0.004, 0.081 and -0.075 C with constants fitted on it at tt). The
design's V0 and C2 absorb the bandgap's curvature as well, which the npn bench
does not carry, so the last row holds that curvature with its sign reversed.
The slope stays about 7 % above 20 (k/q) ln 17, outside the
specification's 2 % window (section 16).

8. Layout
=========

The current array, the npn pair, the capacitor network and the amplifier are
drawn by one KLayout script each (``layout/array.py``, ``layout/npn_pair.py``,
``layout/sc_network.py``, ``layout/amplifier.py``, ``make layout``) from the
kit's pmosHV, nmosHV, rppd and cmim PCells and the npn13G2 cell of
sg13g2_pr.gds, into ``build/gds/``. Each has a configuration of kind analog
with its own rows on the block alone, and each passes DRC, LVS and its rows at
the three corners (``signoff run signoff/NAME.toml``). The bandgap, the bias
block, the level shifters and the supply detector are simulated from their
schematics. The table gives the figures of the ``signoff run`` of each drawn
block in the CI run of commit a8f9487 (extracted layouts).

.. list-table::
   :header-rows: 1
   :widths: 12 16 12 8 14 38

   * - Block
     - Size
     - Area
     - DRC
     - LVS
     - Block rows, worst at corner
   * - array
     - 296.4 x 179.2 um
     - 53,129 um2
     - 0 errors
     - match, 111 devices
     - side current against nine times the reference, at most 0.5 %:
       0.263 % at slow_cold (0.254 % at tt and fast_hot)
   * - npn_pair
     - 44.2 x 30.8 um
     - 1,363 um2
     - 0 errors
     - match, 8 devices
     - 17:1 dVbe over (kT/q) ln 17, 1.00 to 1.05: 1.035 at fast_hot (1.017
       at slow_cold)
   * - sc_network
     - 242.0 x 374.0 um
     - 90,519 um2
     - 0 errors
     - match, 172 devices
     - CIN/CF within 4.995 to 5.005: 4.9995 to 4.9996; COFF/CF within
       0.2997 to 0.3003: 0.30002 to 0.30003
   * - amplifier
     - 120.2 x 141.5 um
     - 17,012 um2
     - 0 errors
     - match, 50 devices
     - open-loop DC gain, ideal 10 uA bias, at least 80 dB: 90.6 dB at
       fast_hot (92.7 dB at slow_cold)

The channel as a whole is not drawn, so its area is known only in part. The
table below adds the drawn blocks and the sequencer's die from the flow
(section 14). The other blocks, about 570 transistors (480 of them in the 32
level shifters) with the bandgap's npn13G2, rppd string and decoupling
capacitor, come on top, so the total is a lower bound.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Part
     - Area
     - Source
   * - array
     - 53,129 um2
     - layout
   * - npn_pair
     - 1,363 um2
     - layout
   * - sc_network
     - 90,519 um2
     - layout
   * - amplifier
     - 17,012 um2
     - layout
   * - sequencer
     - 22,500 um2
     - flow die, 150 by 150 um
   * - Channel, drawn part and sequencer
     - 184,523 um2
     - lower bound

Each configuration but the npn pair's plants one fault. In the array, a
layout script whose power-down switch of the cascode line takes its gate from
pwr_b instead of pwr must fail LVS, and it does. In the network, one CIN unit
of the capacitor plan typed as a CF unit (49 and 11 units on the p side) must
fail LVS, and it does. The channel's two capacitor faults (a CF unit pasted
twice, a COFF unit of the n side wired as a p unit) are now made in the
schematic and the capacitor plan alike, so LVS matches and the model and
capacitor benches must catch them on the extracted network.

The channel simulates the extracted array less its 23 shorted dummy units
(design note "CPU time of a channel read"), the extracted npn pair less its
16 shorted dummies (design note "Operating point of the loop benches"), the
extracted network less its 61 dummy units with both plates on vss, and the
extracted amplifier less its one shorted dummy. The dummies carry no current,
and LVS drops them in any case.

The array places its 18 units and the reference in a 4 by 5 grid inside a
ring of dummy units. Units 2j and 2j+1 sit point-symmetric about the centre,
so the four units of every read (the pointer is always even) share the grid's
centroid. The gate line is fed at the centre of every row, and the steering
switches sit below the ring. The npn pair interleaves its eight devices as
1212 over 2121 inside a ring of 16 dummies with all terminals on vss.

The network places its 126 units of 0.4 pF in a 9 by 15 grid of 20 um pitch
inside a ring of dummy units. CIN and CF units sit in point-symmetric pairs,
and the three COFF units of each side sit at (2, 0), (-1, 1) and (-1, -1)
about the centre slot and its mirror, so all six groups share one centroid.
Most CF units sit next to the ring, because each unit couples about 0.1 fF
into the top plates of its neighbours and CF in the middle of the grid gave a
CIN/CF 0.05 % low. Top plates are reached from TopMetal2 stripes over each
row and bottom plates from Metal4 stripes under it. The switches stand in one
row below the grid, the n side the mirror of the p side, and the vcm bus runs
between the off lines and the summing-node buses, so that each summing node
couples to both polarities of every control line alike (design note "Error
of the reference read").

The amplifier's input pair is drawn as ABBA with two fingers a unit, with
well ties between the units, and its loads as ABBA too. Every other pair
(tail halves, second stage, CMFB pairs and diodes, choppers, auto-zero
switches, Miller resistors and 4.5 pF capacitors) is mirrored about the
vertical axis, with mirrored routing. drivep and outp (and driven and outn)
are separate pins side by side on the cell's edge, joined at the level
above, so that the loop benches break the loops at the drawn amplifier's
pins. Each summing node couples less than 1.2 fF to any other net in the
amplifier, and chop and chop_b couple to it within 0.05 fF of each other.

.. image:: array_layout.png

.. image:: npn_pair_layout.png

.. image:: sc_network_layout.png

.. image:: amplifier_layout.png

9. Mismatch
===========

``make mismatch`` runs the array alone at tt under 30 fixed mismatch samples.
For each sample the bench steers every unit in turn as the low unit with the
npn nodes held at 0.647 and 0.722 V, and ``mismatch/mismatch.py`` works out,
from the 18 low and high currents, the gain of every read of one pointer
cycle (pointers 0, 4, 8, 12, 16, 2, 6, 10, 14). The gain is trimmed on the
mean of the nine reads at 27 C, as firmware would trim, and every read of the
cycle at -40 and 85 C is then read through the readout constants. The table
gives the spread of the worst error of each sample, from the extracted array
(run of ``python3 mismatch/mismatch.py --channels 0`` on commit 1646aff, which
gave the same figures as the run on commit 32e3808). These runs read through
the constants fitted on the npn alone, before the bandgap (section 7).

``make mismatch`` has not been run since the capacitor network and the
amplifier were drawn and the amplifier reworked (commit a8f9487). Its channel
samples below were read with the schematic network and the earlier
amplifier. The array-alone figures do not depend on either.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Samples
     - Worst
     - Mean of the worst
     - Sigma of the worst
   * - 30
     - 0.108 C (sample 20)
     - 0.061 C
     - 0.065 C

The runs of ``make mismatch`` on the trees of commits 6aa7ae2 and 2a3f1f7
gave a worst of 0.107 C (sample 3), a mean of the worst of 0.059 C and a
sigma of 0.062 C (extracted). These errors come from the
units alone, on top of the channel's nominal error. Figure 2 shows each
sample of the earlier run on commit 1646aff, whose spread was the same within
3 mC; it was not drawn again.

.. image:: mismatch_spread.png

The second part runs the whole channel at tt under four of the same samples,
with the kit's mismatch in every device (the units, the npn pair, the
capacitors, the amplifier, the switches and the bandgap), beside the same
runs of the nominal channel. Each sampled channel first finds its own trim
code from its vref at 27 C, then runs nine reads at 27 C, whose mean trims
the gain, and three reads each at -40 and 85 C, the pointer rotating as in
use. In the run of ``make mismatch`` on the tree of commit 6aa7ae2 every
channel run, the nominal ones included, stopped in its own trim search on a
fault in the decks' control language. With the decks mended, a run on the
tree of commit 63397da lost the trim part of sample 3 to the kernel's
out-of-memory killer while fifteen other simulations ran beside it. The run of
``make mismatch JOBS=6`` on commit 2a3f1f7, with nothing beside it (46.1 min
wall, exit 0), gave the table below (schematic channel with the extracted
array and npn pair; worst trimmed error over the reads at -40 and 85 C).
Samples 1, 2 and 4 gave the same figures in both runs. Each nine-read trim run
peaked at 3.6 GB, and with ``JOBS=6`` (two samples of each channel bench at a
time) the machine's memory in use stayed under 14 GB; ``make mismatch`` now
runs at most two samples of each channel bench at a time whatever ``JOBS`` is.

.. list-table::
   :header-rows: 1
   :widths: 16 20 20 24 20

   * - Sample
     - Array alone
     - Channel
     - Channel less nominal
     - Trim code
   * - 1
     - +0.076 C
     - -0.191 C
     - -0.278 C
     - 35
   * - 2
     - -0.044 C
     - +0.291 C
     - +0.205 C
     - 34
   * - 3
     - -0.107 C
     - -0.057 C
     - -0.144 C
     - 37
   * - 4
     - +0.056 C
     - +0.097 C
     - +0.010 C
     - 41
   * - nominal
     -
     - +0.087 C
     -
     - 33

Every sample stays within the 1.0 C of the error row. The channel's spread is
larger than the array's alone: the bandgap's drift left after the 27 C trim
strays by up to 1.33 mV under 30 samples at tt (design note "Bandgap trim by a
current DAC"), and a millivolt of drift is 0.23 C at the ends of the range.

10. Crossings
=============

``make crossings`` runs the shortest bench of each block (caps,
level_shifter, supply_detector, npn, startup, stability) at seven corners
beyond the three of sign-off: slow_hot (ss, 3.0 V, 85 C), fast_cold (ff,
3.6 V, -40 C), fast_hot_low (ff, 3.0 V, 85 C), slow transistors with fast
passives at -40 C, fast transistors with slow passives at 85 C, sf at -40 C
and fs at 85 C. The table gives the range over the seven corners, from the
run of ``make crossings`` on the tree of the CI run (commit 6aa7ae2), with
the drawn array and npn pair extracted and every other block from its
schematic. Every row was met at every crossing. It has not been run again
since the capacitor network and the amplifier were drawn and the amplifier
reworked (commit a8f9487), so the stability, startup and caps rows of this
table are not yet those of the drawn blocks.

.. list-table::
   :header-rows: 1
   :widths: 36 14 50

   * - Row
     - Limit
     - Range over the crossings
   * - CIN/CF, COFF/CF
     - 0.1 %
     - 5.000 and 0.300 at every crossing
   * - Detector trip
     - 0.3 to 0.9 V
     - 0.483 V (fast_hot_low) to 0.688 V (slow transistors, fast passives)
   * - Detector current
     - 0.4 uA
     - 0.094 to 0.245 uA (fast_cold)
   * - Detector response to a dip
     - 500 ns
     - 101 to 180 ns (fast_hot_low)
   * - Bias start-up
     - 10 us
     - 0.21 to 0.41 us (slow_hot)
   * - Array side current within 0.1 %
     - 11 us
     - 5.27 to 6.44 us (slow_hot)
   * - Phase margin, auto-zero, transfer, hold
     - 55 deg
     - 65.9 deg (fast_cold), 111.2 deg, 79.5 deg (fast_hot_low)
   * - Phase margin, common-mode loop
     - 50 deg
     - 74.2 deg (fast_cold)
   * - Phase margin, vcm follower and gate-line buffer
     - 55 deg
     - 73.2 deg (fast_cold) and 90.4 deg
   * - Level shifter, 5 pF
     -
     - delay 3.2 to 7.7 ns (slow_hot), leakage at most 1.0 nA
   * - npn bench, worst error after trim with the design's V0 and C2
     -
     - -0.26 (sf at -40 C, fs at 85 C) to -0.34 C (fast_cold)
   * - Bandgap bench, every row
     - as its rows
     - start-up 7.04 to 11.96 us (slow_hot), vref after a COFF switching
       at most 25.8 uV (slow_hot), current 38.1 to 48.5 uA, power-down
       current at most 0.0027 uA, phase margins at least 63.0 deg (core) and
       58.3 deg (buffer, both fast_hot_low), npn junction at most 0.78 V

The stability bench turns the npn13G2's self-heating off for its loop states
(its rth scales with selft, and the pair heats by about 0.07 K, which has no
bearing on loop gain), and with that it converged at fs_hot in this run
(67.7, 114.1 and 80.1 deg in auto-zero, transfer and hold), where the
ordinary auto-zero point had not been found before (design note "Operating
point of the loop benches").

11. Noise
=========

ngspice has no periodic noise analysis, so the noise per conversion is an
estimate from ``.noise`` of the sampling, auto-zero, transfer and hold
configurations, summed per read. Each sampled term is taken across both sides,
so the noise common to both (that of vcm among it) cancels as in the channel,
and the noise stored on CF at the end of auto-zero is included (design note
"Probes across both sides of the network"). Vref's noise comes from
``.noise`` of the bandgap alone at mid-code from 10 Hz, since its slow part is
not chopped and reaches every transfer of a read alike. It is counted whole
in every transfer, the larger of the two ways it can add, through 4 COFF/CF =
1.2 in a temperature read and 2 COFF/CF = 0.6 in a reference read. The
estimate per temperature read is the noise row of the README's results, and
the table below gives the rest (noise bench, CI run of commit a8f9487, with the drawn array, npn pair, network and amplifier extracted).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Vref noise, 10 Hz to 10 GHz
     - 139.6 uV rms
     - 125.0 uV rms
     - 164.8 uV rms
   * - Vref's part of the temperature read noise
     - 0.032 C rms
     - 0.029 C rms
     - 0.037 C rms
   * - One reference read, at the output
     - 358 uV rms
     - 286 uV rms
     - 414 uV rms
   * - One reference read, referred to Vref
     - 597 uV rms
     - 477 uV rms
     - 689 uV rms

Before the bandgap the estimate was 0.081, 0.068 and 0.092 C rms at tt,
slow_cold and fast_hot (CI run of commit 1646aff), and with it 0.087, 0.074
and 0.098 C (CI run of commit 13275ef), with the amplifier's own noise in
transfer as the largest term. The amplifier was then reworked for noise in
three recorded attempts (design note "Amplifier noise, attempts 1 to 3"): its
first stage runs on 32 uA with 6 pF Miller capacitors, and its output noise
in a transfer fell by about half. The npn-node noise sampled onto CIN and
Vref's noise alone give 0.049 C at tt, so the stretch limit of 0.05 C stays
unmet without a larger CIN and a quieter Vref. Because one reference read
carries about as much noise as a temperature read, every decision on R is
taken on a mean of reads (section 5).

12. Power-down
==============

With enable low the bias, the vcm string and follower, the start-up circuit,
the array, the amplifier and the bandgap are all gated. The powerdown bench
runs one read, then keeps the channel disabled for 30 us and averages the
supply currents over the last 10 us. The current from vdd includes the
vdd_logic detector, which is drawn in every power-down. The supply bench
gives the vdd current with vdd_logic absent and over a 10 us vdd_logic ramp.
Their figures are rows of the README's results. The trim register and the
unit pointer keep their state through power-down.

13. Model
=========

``model/tempsense_model.sv`` is a real-number SystemVerilog model of the
channel with the channel's ports (supplies and the die temperature as reals)
around the sequencer RTL itself. Its analog core follows the sequencer lines
event by event:

- The current of each npn side is the sum of the units steered to it, each
  unit with its own current, a common temperature coefficient and the units'
  output conductance against the node voltage.
- Each side's node sits at Vbe(I) = Vbe(Ilow) + n(T) (kT/q) ln(I/Ilow) +
  re(T) (I - Ilow), with the ideality n(T) and the series resistance re(T)
  fitted as cubics in T - 27 C for each side.
- Vref follows the code that the sequencer applies, Vref(T, code) =
  VREF_MID + VREF_STEP (1 + VREF_STEP_TEMPCO dt) (code - 32) plus a cubic in
  dt = T - 27 C, fitted from the bandgap trim bench at the model's corner.
- The input and reference plates are taken when the sampling switches open,
  and each transfer adds CIN/CF times the step of its npn node and COFF/CF
  times the step of its reference plate, with the p and n capacitors of the
  straight and crossed transfers kept apart.
- The amplifier is ideal. Its loop gain in transfer, about 26,000 at 10 Hz
  (stability bench, tt), moves a step by 4e-5, a gain error that the trim
  removes, and the corner runs carry no mismatch, so no offset is left for
  the chopper to cancel. The switches' charge injection is not carried
  either, which accounts for most of the difference before trim in the table
  below (design note "Model against transistors, first cut").

The model bench (``benches/model.py``) runs at each corner, on the sign-off
header and netlist of that corner, the npn bench and a second npn deck at
1.25 times its currents, the array on its bias block at -40, 27 and 85 C with
each unit low in turn, the capacitor bench, the detector bench and the
bandgap trim bench. ``model/fit.py`` fits every parameter from those runs
alone and writes them as a SystemVerilog package, and Icarus runs the model
from reset at every 1 C step from -40 to 85 C, at the code from the bandgap
alone at 27 C. The model bench reads no channel.

The agreement is taken on the transfer bench's own reads. That bench takes
the trim code from the bandgap alone at 27 C, reads the channel once at each
of -40, 27 and 85 C with that code, side by side with the model's block
benches and fit, and runs the model at the same temperatures and code. The
agreement compares the temperatures read by model and transistors, each after
its own 27 C gain trim, so the two agree at 27 C by construction. The table
gives the figures beyond the README's model rows.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Difference before trim, read through the transistors' gain (transfer
       bench)
     - -0.114 C
     - -0.065 C
     - -0.182 C
   * - Unit current at 27 C (model bench, CI run of commit 6aa7ae2)
     - 2.122 uA
     - 1.847 uA
     - 2.469 uA

Figure 3 gives the trimmed error of the model in 1 C steps at the three
corners, with the transistor reads at -40, 27 and 85 C on it (model and
transfer benches, CI run of commit 6aa7ae2, drawn by ``doc/plots.py``).

.. image:: error_over_temperature.png

``make model-parameters`` copies the typical corner's package into
``model/tempsense_parameters.svh`` for the sequencer testbench. The planted
fault ``tests/faults/cf_unit_pasted_twice.patch``, an eleventh CF unit on the
n side, moves the model's trimmed error to 2.81 to 2.92 C over the three corners
(model bench, model) and fails the model sweep row.

14. Sequencer and flow
======================

The sequencer (``rtl/sequencer.sv``) is synthesisable SystemVerilog and holds
the trim register and the code-written flag. Its self-checking testbenches run
in Icarus (``benches/logic.py``). One set checks the sequencer alone against
the cycle table. The other runs it inside the model and checks every line of
every read against the table, the pointer over a full cycle of nine reads,
valid only on an output that no longer moves and that reads within 0.5 C of
the model's temperature after a 27 C trim, and the mode changes: a 150 ns
enable pulse, an abort in each phase, hold changed in the middle of a read,
enable raised again during power-down and vdd_logic dips below the detector
trip. The trim cases check the register's reset value and load, a trim write
during a read acting from the next read, a dip followed by a read without a
write never raising valid (and a write then letting the next read reach
valid), and every line of every cycle of a reference read. The reset test
fails on any unknown output.

The channel decks co-simulate the sequencer through ngspice's d_cosim with
its Verilator build (``rtl/sequencer_vector.sv`` around ``rtl/sequencer.sv``).
Icarus's run-time library cannot start a second simulation in one ngspice
process, so the decks that run several transients could not use it (design
note "Co-simulated sequencer across several transients"). The output vector
holds 33 lines with the trim code, and ngspice's stock Verilator shim reads
only 32 bits of a port, so ``rtl/sequencer.mk`` builds the library from a
corrected copy of the shim (design note "Co-simulation output vector above 32
bits"). The testbench of the Verilator wrapper and the reset test run in
Icarus, and the cosim bench checks the lines through the d_cosim instance
itself.

The sequencer goes through the stock OpenROAD flow on sg13g2_stdcell
(``flow/run.sh``, ``make flow``) at the slow (1.08 V, 125 C) and fast
(1.32 V, -40 C) Liberty corners, with a 5 % derate on every cell and net delay
(``set_timing_derate`` in ``flow/constraint.sdc``), on a 150 by 150 um die,
with SystemVerilog read by read_slang. The flow's own final report session
writes the worst setup and hold slack of each corner (``flow/corners.tcl``),
and the bench checks the worse of the two against the flow's own metrics. The
port constraints are the project's own. The asynchronous inputs
(rst_n, enable, hold, ref_read, supply_ok) are bounded at 25 ns with no hold
check, since they are synchronised or clear the read. trim_write and
trim[5:0] are clocked inputs that settle within 50 ns of the clock edge, and
every output must settle within 50 ns of the clock edge as well.

15. Runs outside CI
===================

``make characterisation`` runs the decks in ``characterisation/`` through
signoff, on a configuration of their own that ``make test`` does not run
(``characterisation/characterisation.mk``). Each deck runs at tt, slow_cold
and fast_hot, the amplifier offset under 8 mismatch samples at tt, and the
npn bench at three current levels, after which one table is printed. Every
block is simulated from its schematic, and a deck drives the block under test
from bench sources where a neighbouring block would (the plate ramp's vcm and
summing nodes, for example). Where a figure depends on the amplifier's bias,
the deck runs twice, with iamp from the bias block and with an ideal 10 uA.
The table gives the figures of the run of ``make characterisation`` on the
working tree that became commit f3026a9 (schematic). The blocks that it runs
have not changed since; it does not include the bandgap.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Run
     - tt
     - slow_cold
     - fast_hot
   * - Amplifier DC gain, outputs at vcm plus or minus 0.4 V, iamp from the
       bias block
     - 90.19 dB
     - 91.20 dB
     - 88.18 dB
   * - Amplifier DC gain, ideal 10 uA iamp
     - 90.35 dB
     - 91.04 dB
     - 89.02 dB
   * - Amplifier current with CMFB, iamp from the bias block
     - 103.6 uA
     - 78.9 uA
     - 137.9 uA
   * - Amplifier current with CMFB, ideal 10 uA iamp
     - 92.16 uA
     - 91.82 uA
     - 92.26 uA
   * - iamp from the bias block (design 10 uA)
     - 11.24 uA
     - 8.57 uA
     - 14.96 uA
   * - Integrator settling of a 0.4 V output step, error at 2 us, iamp from
       the bias block
     - 1.2e-5
     - 5.6e-5
     - 1.1e-6
   * - Same, ideal 10 uA iamp
     - 2.6e-5
     - 2.4e-5
     - 1.9e-5
   * - Integrator settling, error at 3 us, iamp from the bias block
     - 1.3e-8
     - 3.4e-7
     - 6e-9
   * - Same, ideal 10 uA iamp
     - 1.0e-7
     - 1.5e-7
     - 7.8e-8
   * - Amplifier offset in auto-zero, 8 mismatch samples, sigma in chopper
       states A and B
     - 0.646 mV, 0.647 mV
     -
     -
   * - Sum of the two chopper states, farthest from zero
     - -19.2 uV
     -
     -
   * - Unit current change for an 80 mV output step, unit alone
     - 1.9e-9
     - 1.7e-9
     - 1.7e-8
   * - Same, side including its 17 off switches
     - 2.1e-7
     - 2.4e-9
     - 2.1e-5
   * - vcm source resistance
     - 6.45 kOhm
     - 7.08 kOhm
     - 5.81 kOhm
   * - CIN plate ramp at power-down, pwr_b edge until the plate is within
       50 mV of vss
     - 0.225 us
     - 0.185 us
     - 0.239 us
   * - Lowest npn node during the plate ramp
     - -37.8 mV
     - -30.8 mV
     - -44.9 mV
   * - npn bench, slope of 20 dVbe, currents divided by four (0.5/8.5 uA)
     - 5.241 mV/K
     - 5.241 mV/K
     - 5.241 mV/K
   * - npn bench, slope of 20 dVbe, 2/34 uA
     - 5.242 mV/K
     - 5.241 mV/K
     - 5.243 mV/K
   * - npn bench, slope of 20 dVbe, currents multiplied by four (8/136 uA)
     - 5.244 mV/K
     - 5.238 mV/K
     - 5.251 mV/K

Settling errors below about 5e-8 are numerical noise at reltol 1e-4.

The documents quoted figures of these runs before, from decks that were not
kept and partly with an ideal 10 uA iamp. The run above differs from them as
follows.

- DC gain and current. The earlier 90.4, 91.1 and 89.0 dB and 92.2 uA at tt
  match the ideal-iamp run. With iamp from the bias block, which gives 8.57
  to 14.96 uA against the design's 10 uA, the gain is 0.8 dB lower at
  fast_hot and the current ranges from 78.9 to 137.9 uA.
- Settling. The earlier figures were 3.8e-5 to 4.6e-5 at 2 us and below 3e-7
  at 3 us at every corner. Now the largest error at 2 us is 5.6e-5 (bias
  block, slow_cold), and at 3 us the same case, 3.4e-7, is above the earlier
  bound.
- Amplifier offset. The earlier figures were 1.34 mV sigma in each chopper
  state, with the two states within 6 uV of opposite. The run gives about
  half that sigma, and its farthest sum of the two states, -19.2 uV, is about
  three times the earlier bound. The channel's residual offset after chopping
  is held by its own row under 30 mismatch samples.
- Unit current. The earlier figures were 7e-9, 2e-9 and 5e-7. Neither the
  unit alone nor the side with its off switches matches them at tt and
  fast_hot. The side's 2.1e-5 at fast_hot is the leakage of the 17 off
  switches, and (kT/q) times 2.1e-5 is under 1 uV a step.
- vcm source resistance and the plate ramp times agree with the earlier
  figures. The lowest npn node during the ramp is 3 to 4 mV lower than quoted
  (-28, -34 and -41 mV before, at slow_cold, tt and fast_hot).
- The npn slopes agree with those of the design notes "Slope before trim",
  attempts 2 and 3.

16. Open items
==============

Every row that is not met and every part of the specification that is not
built stand in ``signoff/pending``, which ``make test`` prints with the best
figure and the reason of each. The slope row is out of reach within the
specification's 17:1, four samples and 5:1 (design review DR-1, design notes
"Slope before trim", attempts 1 to 3), the noise estimate misses its stretch
limit after three recorded attempts at the amplifier (section 11, design
note "Amplifier noise, attempts 1 to 3"), the reference read is about 1.1 mV
off its target with the network and amplifier drawn (design note "Error of
the reference read"), and the bandgap's drift under mismatch exceeds its
budget (section 9).
