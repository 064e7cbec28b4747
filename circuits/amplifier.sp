* ------------------------------------------------------------------------------
* amplifier.sp    chopped two-stage fully differential amplifier
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Transmission gate
* ------------------------------------------------------------------------------

.subckt amplifier_switch a b on on_b vdd vss
XMN a on   b vss sg13_hv_nmos w=4u l=0.5u ng=1        $ low resistance against the 4 pF CF in auto-zero
XMP a on_b b vdd sg13_hv_pmos w=8u l=0.5u ng=1        $ twice the n width for equal resistance
.ends amplifier_switch

.subckt amplifier_chopper_switch a b on on_b vdd vss
XMN a on   b vss sg13_hv_nmos w=1u l=0.5u ng=1        $ small, it only drives a gate
XMP a on_b b vdd sg13_hv_pmos w=2u l=0.5u ng=1        $ balances the n charge injection
.ends amplifier_chopper_switch

* ------------------------------------------------------------------------------
* Core
* ------------------------------------------------------------------------------

* drivep/driven are the output device drains and sensep/sensen the CMFB inputs.
* The top cell ties each pair together. They are separate pins only so that the
* stability bench can break the differential and common-mode loops in one place.

.subckt amplifier_core vdd vss pwr pwr_b iamp vcm inp inn drivep driven sensep sensen chop chop_b

* bias reference
XMB   iamp iamp vdd  vdd sg13_hv_pmos w=8u   l=2u ng=1    $ 10 uA diode, 2.5 uA/sq, long for mirror accuracy

* input chopper
XCIA  inp  gatep1 chop_b chop vdd vss amplifier_chopper_switch
XCIB  inn  gaten1 chop_b chop vdd vss amplifier_chopper_switch
XCIC  inp  gaten1 chop   chop_b vdd vss amplifier_chopper_switch
XCID  inn  gatep1 chop   chop_b vdd vss amplifier_chopper_switch

* first stage
XMT   tail   iamp   vdd  vdd sg13_hv_pmos w=6.4u l=2u ng=1    $ 8 uA tail, 0.8 of the diode
XM1   firstp gatep1 tail vdd sg13_hv_pmos w=20u  l=1u ng=1    $ gm/Id near 12 at 4 uA, gm about 48 uS
XM2   firstn gaten1 tail vdd sg13_hv_pmos w=20u  l=1u ng=1    $ matched to XM1
XM3   firstp cmx    vss  vss sg13_hv_nmos w=5u   l=4u ng=1    $ 5 uA load, long for first-stage gain
XM4   firstn cmx    vss  vss sg13_hv_nmos w=5u   l=4u ng=1    $ matched to XM3

* latch guard
* With the outputs near vdd in auto-zero the input pair is cut off and the loads
* would hold the first stage low. 1 uA into each first-stage output keeps the
* second stage on, so the outputs are always pulled back.
XM8   firstp iamp   vdd  vdd sg13_hv_pmos w=0.8u l=2u ng=1    $ 1 uA, 0.1 of the diode
XM9   firstn iamp   vdd  vdd sg13_hv_pmos w=0.8u l=2u ng=1    $ matched to XM8

* inter-stage chopper
XCSA  firstp gatep chop_b chop vdd vss amplifier_chopper_switch
XCSB  firstn gaten chop_b chop vdd vss amplifier_chopper_switch
XCSC  firstp gaten chop   chop_b vdd vss amplifier_chopper_switch
XCSD  firstn gatep chop   chop_b vdd vss amplifier_chopper_switch

* second stage
XM5P  drivep gatep  vss  vss sg13_hv_nmos w=64u  l=1u ng=4    $ 32 uA, wide for a second pole above 2 x GBW
XM5N  driven gaten  vss  vss sg13_hv_nmos w=64u  l=1u ng=4    $ matched to XM5P
XM7P  drivep iamp   vdd  vdd sg13_hv_pmos w=25.6u l=2u ng=2   $ 32 uA load, 3.2 times the diode
XM7N  driven iamp   vdd  vdd sg13_hv_pmos w=25.6u l=2u ng=2   $ matched to XM7P

* Miller compensation, after the inter-stage chopper
XRZP  gatep  millerp vss rppd w=1u l=12u b=0               $ about 3 kOhm, moves the zero into the left half-plane
XRZN  gaten  millern vss rppd w=1u l=12u b=0               $ matched to XRZP
XCCP  millerp drivep cap_cmim w=31.6u l=31.6u              $ 1.5 pF, sets 5 MHz with 48 uS
XCCN  millern driven cap_cmim w=31.6u l=31.6u              $ matched to XCCP

* common-mode feedback
XMCTA cmsa   iamp   vdd  vdd sg13_hv_pmos w=3.2u l=2u ng=1    $ 4 uA tail of the outp pair
XMCA1 cmx    sensep cmsa vdd sg13_hv_pmos w=2u   l=2u ng=1    $ low gm/Id, linear over 0.4 V
XMCA2 cmy    vcm    cmsa vdd sg13_hv_pmos w=2u   l=2u ng=1    $ reference side
XMCTB cmsb   iamp   vdd  vdd sg13_hv_pmos w=3.2u l=2u ng=1    $ 4 uA tail of the outn pair
XMCB1 cmx    sensen cmsb vdd sg13_hv_pmos w=2u   l=2u ng=1    $ low gm/Id, linear over 0.4 V
XMCB2 cmy    vcm    cmsb vdd sg13_hv_pmos w=2u   l=2u ng=1    $ reference side
XMCX  cmx    cmx    vss  vss sg13_hv_nmos w=4u   l=4u ng=1    $ 4 uA diode, 4:5 to XM3 and XM4
XMCY  cmy    cmy    vss  vss sg13_hv_nmos w=4u   l=4u ng=1    $ dummy load, matches XMCX

* power-down
XPB   iamp   pwr    vdd  vdd sg13_hv_pmos w=1u   l=0.5u ng=1  $ turns every pmos source off
XPX   cmx    pwr_b  vss  vss sg13_hv_nmos w=1u   l=0.5u ng=1  $ first-stage loads off
XPGP  gatep  pwr_b  vss  vss sg13_hv_nmos w=1u   l=0.5u ng=1  $ second stage off
XPGN  gaten  pwr_b  vss  vss sg13_hv_nmos w=1u   l=0.5u ng=1  $ second stage off
XPOP  drivep pwr_b  vss  vss sg13_hv_nmos w=1u   l=0.5u ng=1  $ output to vss
XPON  driven pwr_b  vss  vss sg13_hv_nmos w=1u   l=0.5u ng=1  $ output to vss

* wire loads
XWFP  firstp vss cparasitic c=20f
XWFN  firstn vss cparasitic c=20f
XWOP  drivep vss cparasitic c=50f
XWON  driven vss cparasitic c=50f

.ends amplifier_core

* ------------------------------------------------------------------------------
* Amplifier
* ------------------------------------------------------------------------------

.subckt amplifier vdd vss pwr pwr_b iamp vcm sump sumn outp outn az az_b chop chop_b
XCORE vdd vss pwr pwr_b iamp vcm sump sumn outp outn outp outn chop chop_b amplifier_core

* auto-zero
XAZP  outp sumn az az_b vdd vss amplifier_switch
XAZN  outn sump az az_b vdd vss amplifier_switch
.ends amplifier
