* ------------------------------------------------------------------------------
* bandgap.sp    trimmed npn13G2 bandgap with output buffer
* ------------------------------------------------------------------------------

* core_drive/core_gate and buffer_drive/buffer_gate are the two loops' amplifier
* outputs and the gates that they drive. The bandgap cell ties each pair. They
* are separate pins only so that the bandgap bench can break both loops.

.subckt bandgap_core vdd vss pwr pwr_b t0 t1 t2 t3 t4 t5 t0_b t1_b t2_b t3_b t4_b t5_b vref
+ core_drive core_gate buffer_drive buffer_gate

* ------------------------------------------------------------------------------
* PTAT core
* ------------------------------------------------------------------------------

* PMOS mirror, 0.8 uA a unit, 0.2 V across each source resistor. Q1 draws
* its 12.7 uA from the trim sources.
XMPD   pgate  pgate pd_src    vdd sg13_hv_pmos w=16u  l=4u ng=1   $ 4 units, 3.2 uA diode
XMP2   sense  pgate p2_src    vdd sg13_hv_pmos w=16u  l=4u ng=1   $ 4 units, 3.2 uA into R1 and Q2
XMPT   tail   pgate pt_src    vdd sg13_hv_pmos w=16u  l=4u ng=1   $ 4 units, 3.2 uA amplifier tail
XMPB   nbias  pgate pb_src    vdd sg13_hv_pmos w=4u   l=4u ng=1   $ 1 unit, 0.8 uA for the buffer bias
XRSPD  vdd    pd_src    vss rppd w=2u   l=486u b=0          $ 250 kOhm a unit, lowers the mirror noise
XRSP2  vdd    p2_src    vss rppd w=2u   l=486u b=0          $ 250 kOhm a unit, lowers the mirror noise
XRSPT  vdd    pt_src    vss rppd w=2u   l=486u b=0          $ 250 kOhm a unit, lowers the mirror noise
XRSPB  vdd    pb_src    vss rppd w=0.5u l=486u b=0          $ 250 kOhm a unit, lowers the mirror noise

* mirror drive
XMN    pgate  core_gate pull_src vss sg13_hv_nmos w=4u l=2u ng=1  $ 3.2 uA at about 0.75 V, above the start-up release
XRN    pull_src vss vss rppd w=1u l=12u b=0                     $ 3 kOhm

* Q1, 4 devices at 3.2 uA each, 31 times the current density of Q2
XQ1_00 q1 q1 vss vss npn13G2
XQ1_01 q1 q1 vss vss npn13G2
XQ1_02 q1 q1 vss vss npn13G2
XQ1_03 q1 q1 vss vss npn13G2

* Q2, 32 separate devices, so that the 10 % area spread of each averages out
XQ2_00 q2 q2 vss vss npn13G2
XQ2_01 q2 q2 vss vss npn13G2
XQ2_02 q2 q2 vss vss npn13G2
XQ2_03 q2 q2 vss vss npn13G2
XQ2_04 q2 q2 vss vss npn13G2
XQ2_05 q2 q2 vss vss npn13G2
XQ2_06 q2 q2 vss vss npn13G2
XQ2_07 q2 q2 vss vss npn13G2
XQ2_08 q2 q2 vss vss npn13G2
XQ2_09 q2 q2 vss vss npn13G2
XQ2_10 q2 q2 vss vss npn13G2
XQ2_11 q2 q2 vss vss npn13G2
XQ2_12 q2 q2 vss vss npn13G2
XQ2_13 q2 q2 vss vss npn13G2
XQ2_14 q2 q2 vss vss npn13G2
XQ2_15 q2 q2 vss vss npn13G2
XQ2_16 q2 q2 vss vss npn13G2
XQ2_17 q2 q2 vss vss npn13G2
XQ2_18 q2 q2 vss vss npn13G2
XQ2_19 q2 q2 vss vss npn13G2
XQ2_20 q2 q2 vss vss npn13G2
XQ2_21 q2 q2 vss vss npn13G2
XQ2_22 q2 q2 vss vss npn13G2
XQ2_23 q2 q2 vss vss npn13G2
XQ2_24 q2 q2 vss vss npn13G2
XQ2_25 q2 q2 vss vss npn13G2
XQ2_26 q2 q2 vss vss npn13G2
XQ2_27 q2 q2 vss vss npn13G2
XQ2_28 q2 q2 vss vss npn13G2
XQ2_29 q2 q2 vss vss npn13G2
XQ2_30 q2 q2 vss vss npn13G2
XQ2_31 q2 q2 vss vss npn13G2

* dVbe resistor
XR1    sense  q2  vss rppd w=1u l=109u b=0                      $ 28.1 kOhm, 91.3 mV at 3.25 uA

* ------------------------------------------------------------------------------
* Trim
* ------------------------------------------------------------------------------

* Bits 1 to 5 are mirror sources, each steered either through XRD or past it
* into trim_base, so Q1 takes the same current at every code. The switches
* sit in series with the sources and add nothing to the tap. The resistor
* lengths differ from 486 um a unit by up to 2 % to offset the rppd's width
* bias and the narrow XMT1, which leaves every bit within 0.5 % of binary.
XMT1   bit1   pgate bit1_src  vdd sg13_hv_pmos w=2u   l=4u ng=1 $ half a unit, 2 steps
XMT2   bit2   pgate bit2_src  vdd sg13_hv_pmos w=4u   l=4u ng=1 $ 1 unit, 4 steps
XMT3   bit3   pgate bit3_src  vdd sg13_hv_pmos w=8u   l=4u ng=1 $ 2 units, 8 steps
XMT4   bit4   pgate bit4_src  vdd sg13_hv_pmos w=16u  l=4u ng=1 $ 4 units, 16 steps
XMT5   bit5   pgate bit5_src  vdd sg13_hv_pmos w=32u  l=4u ng=1 $ 8 units, 32 steps
XRST1  vdd    bit1_src  vss rppd w=0.5u l=980u b=0            $ 500 kOhm, 0.2 V as in the mirror
XRST2  vdd    bit2_src  vss rppd w=0.5u l=486u b=0            $ 250 kOhm a unit, 0.2 V as in the mirror
XRST3  vdd    bit3_src  vss rppd w=1u   l=480.2u b=0          $ 250 kOhm a unit, 0.2 V as in the mirror
XRST4  vdd    bit4_src  vss rppd w=2u   l=477.3u b=0          $ 250 kOhm a unit, 0.2 V as in the mirror
XRST5  vdd    bit5_src  vss rppd w=4u   l=475.9u b=0          $ 250 kOhm a unit, 0.2 V as in the mirror

* steering, t1 to t5 through XRD
XST1H  bit1   t1   trim_top  vss sg13_hv_nmos w=2u l=0.45u ng=1 $ 7 mV across with the 6.6 uA of bit 5
XST1L  bit1   t1_b trim_base vss sg13_hv_nmos w=2u l=0.45u ng=1
XST2H  bit2   t2   trim_top  vss sg13_hv_nmos w=2u l=0.45u ng=1
XST2L  bit2   t2_b trim_base vss sg13_hv_nmos w=2u l=0.45u ng=1
XST3H  bit3   t3   trim_top  vss sg13_hv_nmos w=2u l=0.45u ng=1
XST3L  bit3   t3_b trim_base vss sg13_hv_nmos w=2u l=0.45u ng=1
XST4H  bit4   t4   trim_top  vss sg13_hv_nmos w=2u l=0.45u ng=1
XST4L  bit4   t4_b trim_base vss sg13_hv_nmos w=2u l=0.45u ng=1
XST5H  bit5   t5   trim_top  vss sg13_hv_nmos w=2u l=0.45u ng=1
XST5L  bit5   t5_b trim_base vss sg13_hv_nmos w=2u l=0.45u ng=1

XRD    trim_top  trim_base vss rppd w=1u l=19.6u b=0          $ 5.1 kOhm, 1.05 mV a step at the tap, 1.2 mV at vref

* PTAT part of the tap voltage
XRPTAT trim_base lsb  vss rppd w=1u l=94.9u b=0               $ 24.5 kOhm, zero slope near code 32

* The LSB is a slice of the Q1 path that t0_b shorts. The switch carries all
* of Q1's current, so it is wide, and XRL is sized for one step with the
* switch across it.
XRL    lsb    q1   vss rppd w=14u l=5u b=0                    $ 98 Ohm
XST0   lsb    t0_b q1 vss sg13_hv_nmos w=100u l=0.45u ng=10   $ 16 to 18 Ohm over the corners, 0.19 mV left when on

* ------------------------------------------------------------------------------
* Core amplifier
* ------------------------------------------------------------------------------

XMIA   cas1   q1     tail  vdd  sg13_hv_pmos w=80u l=5u ng=1     $ 400 um2 a side, about 0.3 mV offset
XMIB   cas2   sense  tail  vdd  sg13_hv_pmos w=80u l=5u ng=1     $ matched to XMIA
XMCA   mirror q2     cas1  cas1 sg13_hv_pmos w=20u l=1u ng=1     $ holds the input drains near q2 + 0.85 V
XMCB   core_drive q2 cas2  cas2 sg13_hv_pmos w=20u l=1u ng=1     $ matched to XMCA
XMLA   mirror mirror vss   vss  sg13_hv_nmos w=10u l=8u ng=1     $ long, low gm for noise
XMLB   core_drive mirror vss vss sg13_hv_nmos w=10u l=8u ng=1    $ matched to XMLA
XCC1   core_drive vss cap_cmim w=73u l=73u                      $ 8 pF, core loop near 0.4 MHz

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------

* While core_gate is below the release point, start_core rises and XSU3
* lifts core_gate to it, so XMN draws current from the mirror at once.
XSU1   start_core pwr_b vdd  vdd sg13_hv_pmos w=1u l=20u ng=1  $ about 3 uA pull-up
XSU2   start_core core_gate vss vss sg13_hv_nmos w=8u l=1u ng=1 $ four times XMN, releases below its operating point
XSU3   vdd start_core core_gate vss sg13_hv_nmos w=1u l=1u ng=1 $ follower, off once start_core falls

* The buffer output is lifted the same way until vref passes about 0.7 V,
* because the amplifier alone would slew its compensation for 9 us.
XSU4   start_buffer pwr_b vdd vdd sg13_hv_pmos w=0.3u l=20u ng=1 $ about 1 uA pull-up
XSU5   start_buffer vref vss vss sg13_hv_nmos w=8u l=1u ng=1    $ releases near 0.7 V
XSU6   vdd start_buffer buffer_gate vss sg13_hv_nmos w=1u l=1u ng=1 $ follower

* ------------------------------------------------------------------------------
* Tap filter
* ------------------------------------------------------------------------------

* The tap feeds a gate only. The filter limits the core noise that reaches
* the buffer.
XRF    trim_top filtered vss rppd w=1u l=200u b=0               $ 52 kOhm, about 0.7 us with the tap
XCF    filtered vss cap_cmim w=75u l=75u                        $ 8.4 pF, largest MIM device, kT/C 22 uV

* ------------------------------------------------------------------------------
* Output buffer
* ------------------------------------------------------------------------------

XMNB   nbias  nbias  vss   vss sg13_hv_nmos w=2u  l=4u ng=1      $ 0.8 uA diode
XMBT   btail  nbias  vss   vss sg13_hv_nmos w=4u  l=4u ng=1      $ 1.6 uA tail
XMBA   bmirror filtered btail vss sg13_hv_nmos w=40u l=6u ng=1   $ input at 1.04 V, long for gain against the supply
XMBB   buffer_drive feedback btail vss sg13_hv_nmos w=40u l=6u ng=1 $ matched to XMBA
XMBLA  bmirror bmirror vdd vdd sg13_hv_pmos w=4u l=16u ng=1      $ mirror load, long for gain
XMBLB  buffer_drive bmirror vdd vdd sg13_hv_pmos w=4u l=16u ng=1 $ matched to XMBLA
XCC2   buffer_drive vss cap_cmim w=50u l=50u                    $ 3.7 pF, buffer loop below the vref pole

* follower and gain divider, 10 uA
XMF    vdd buffer_gate vref vss sg13_hv_nmos w=20u l=1u ng=1      $ weak inversion, 0.27 mS against the COFF kick
XRFB   vref   feedback vss rppd w=1u l=60.14u b=0               $ gain 1.150 from the 1.043 V tap
XRG    feedback vss    vss rppd w=1u l=400u b=0

* 1.44 pC of COFF charge leaves about 80 mV on 16.8 pF
XCD0   vref vss cap_cmim w=75u l=75u
XCD1   vref vss cap_cmim w=75u l=75u

* ------------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------------

XPD1   pgate  pwr   vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1        $ mirror off
XPD2   start_core pwr_b vss vss sg13_hv_nmos w=1u l=0.5u ng=1
XPD3   start_buffer pwr_b vss vss sg13_hv_nmos w=1u l=0.5u ng=1
XPD4   core_drive pwr_b vss vss sg13_hv_nmos w=1u l=0.5u ng=1
XPD5   buffer_drive pwr_b vss vss sg13_hv_nmos w=1u l=0.5u ng=1
XPD6   nbias  pwr_b vss vss sg13_hv_nmos w=1u l=0.5u ng=1
XPD7   q1     pwr_b vss vss sg13_hv_nmos w=1u l=0.5u ng=1        $ npn nodes and trim to vss
XPD8   q2     pwr_b vss vss sg13_hv_nmos w=1u l=0.5u ng=1
XPD9   vref   pwr_b vss vss sg13_hv_nmos w=2u l=0.5u ng=1        $ vref to vss, 16.8 pF in about 0.1 us

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

XWTOP  trim_top  vss cparasitic c=100f                          $ trim switches and XRD
XWBASE trim_base vss cparasitic c=50f
XWG    pgate  vss cparasitic c=50f
XWREF  vref   vss cparasitic c=100f

.ends bandgap_core

* ------------------------------------------------------------------------------
* Bandgap
* ------------------------------------------------------------------------------

.subckt bandgap vdd vss pwr pwr_b t0 t1 t2 t3 t4 t5 t0_b t1_b t2_b t3_b t4_b t5_b vref
XCORE  vdd vss pwr pwr_b t0 t1 t2 t3 t4 t5 t0_b t1_b t2_b t3_b t4_b t5_b vref
+ core_drive core_drive buffer_drive buffer_drive bandgap_core
.ends bandgap
