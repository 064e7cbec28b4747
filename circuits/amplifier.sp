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
* They stay apart up to the amplifier's own pins, and the level above ties each
* pair together. A loop bench can then break the differential and common-mode
* loops in one place on the drawn amplifier too.

.subckt amplifier_core vdd vss pwr pwr_b iamp vcm inp inn drivep driven sensep sensen chop chop_b

* bias reference
XMB   iamp iamp vdd  vdd sg13_hv_pmos w=8u   l=2u ng=1    $ 10 uA diode, 2.5 uA/sq, long for mirror accuracy

* input chopper
XCIA  inp  gatep1 chop_b chop vdd vss amplifier_chopper_switch
XCIB  inn  gaten1 chop_b chop vdd vss amplifier_chopper_switch
XCIC  inp  gaten1 chop   chop_b vdd vss amplifier_chopper_switch
XCID  inn  gatep1 chop   chop_b vdd vss amplifier_chopper_switch

* first stage
XMT   tail   iamp   vdd  vdd sg13_hv_pmos w=25.6u l=2u ng=2   $ 32 uA tail, 3.2 times the diode
XM1   firstp gatep1 tail vdd sg13_hv_pmos w=80u  l=1u ng=4    $ gm/Id near 12 at 16 uA, gm about 190 uS
XM2   firstn gaten1 tail vdd sg13_hv_pmos w=80u  l=1u ng=4    $ matched to XM1
XM3   firstp cmx    vss  vss sg13_hv_nmos w=17u  l=4u ng=2    $ 17 uA load, long for first-stage gain
XM4   firstn cmx    vss  vss sg13_hv_nmos w=17u  l=4u ng=2    $ matched to XM3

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
XCCP  millerp drivep cap_cmim w=54.8u l=54.8u              $ 4.5 pF, sets the loop noise, 6.7 MHz with 190 uS
XCCN  millern driven cap_cmim w=54.8u l=54.8u              $ matched to XCCP

* common-mode feedback
XMCTA cmsa   iamp   vdd  vdd sg13_hv_pmos w=3.2u l=2u ng=1    $ 4 uA tail of the outp pair
XMCA1 cmx    sensep cmsa vdd sg13_hv_pmos w=2u   l=2u ng=1    $ low gm/Id, linear over 0.4 V
XMCA2 cmy    vcm    cmsa vdd sg13_hv_pmos w=2u   l=2u ng=1    $ reference side
XMCTB cmsb   iamp   vdd  vdd sg13_hv_pmos w=3.2u l=2u ng=1    $ 4 uA tail of the outn pair
XMCB1 cmx    sensen cmsb vdd sg13_hv_pmos w=2u   l=2u ng=1    $ low gm/Id, linear over 0.4 V
XMCB2 cmy    vcm    cmsb vdd sg13_hv_pmos w=2u   l=2u ng=1    $ reference side
XMCX  cmx    cmx    vss  vss sg13_hv_nmos w=4u   l=4u ng=1    $ 4 uA diode, 4:17 to XM3 and XM4
XMCY  cmy    cmy    vss  vss sg13_hv_nmos w=4u   l=4u ng=1    $ dummy load, matches XMCX

* power-down
XPB   iamp   pwr    vdd  vdd sg13_hv_pmos w=1u   l=0.5u ng=1  $ turns every pmos source off
XPX   cmx    pwr_b  vss  vss sg13_hv_nmos w=1u   l=0.5u ng=1  $ first-stage loads off
XPGP  gatep  pwr_b  vss  vss sg13_hv_nmos w=1u   l=0.5u ng=1  $ second stage off
XPGN  gaten  pwr_b  vss  vss sg13_hv_nmos w=1u   l=0.5u ng=1  $ second stage off
XPOP  drivep pwr_b  vss  vss sg13_hv_nmos w=1u   l=0.5u ng=1  $ output to vss
XPON  driven pwr_b  vss  vss sg13_hv_nmos w=1u   l=0.5u ng=1  $ output to vss

.ends amplifier_core

* ------------------------------------------------------------------------------
* Amplifier
* ------------------------------------------------------------------------------

* drivep/driven must be tied to outp/outn outside the cell.
.subckt amplifier vdd vss pwr pwr_b iamp vcm sump sumn drivep driven outp outn az az_b chop chop_b
XCORE vdd vss pwr pwr_b iamp vcm sump sumn drivep driven outp outn chop chop_b amplifier_core

* auto-zero
XAZP  outp sumn az az_b vdd vss amplifier_switch
XAZN  outn sump az az_b vdd vss amplifier_switch
.ends amplifier
