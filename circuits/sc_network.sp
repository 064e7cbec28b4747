* ------------------------------------------------------------------------------
* sc_network.sp    switched-capacitor input, reference and feedback network
* ------------------------------------------------------------------------------

.subckt sc_network vdd vss pwr pwr_b q1 q2 sump sumn outp outn vcm vref
+ samp samp_b xa xa_b xb xb_b az az_b int int_b off off_b

* ------------------------------------------------------------------------------
* Capacitors
* ------------------------------------------------------------------------------

* Every capacitor is built from one 0.4 pF unit, 16.33 um square, each unit a
* separate instance. Equal units keep the model's perimeter term out of the
* ratios, and no single MIM device may exceed 5,625 um2.
* Top plates face the switches, bottom plates the npn and reference nodes.

* CIN, 50 units a side
XCINP00 cinp  q1    cap_cmim w=16.33u l=16.33u
XCINP01 cinp  q1    cap_cmim w=16.33u l=16.33u
XCINP02 cinp  q1    cap_cmim w=16.33u l=16.33u
XCINP03 cinp  q1    cap_cmim w=16.33u l=16.33u
XCINP04 cinp  q1    cap_cmim w=16.33u l=16.33u
XCINP05 cinp  q1    cap_cmim w=16.33u l=16.33u
XCINP06 cinp  q1    cap_cmim w=16.33u l=16.33u
XCINP07 cinp  q1    cap_cmim w=16.33u l=16.33u
XCINP08 cinp  q1    cap_cmim w=16.33u l=16.33u
XCINP09 cinp  q1    cap_cmim w=16.33u l=16.33u
XCINP10 cinp  q1    cap_cmim w=16.33u l=16.33u
XCINP11 cinp  q1    cap_cmim w=16.33u l=16.33u
XCINP12 cinp  q1    cap_cmim w=16.33u l=16.33u
XCINP13 cinp  q1    cap_cmim w=16.33u l=16.33u
XCINP14 cinp  q1    cap_cmim w=16.33u l=16.33u
XCINP15 cinp  q1    cap_cmim w=16.33u l=16.33u
XCINP16 cinp  q1    cap_cmim w=16.33u l=16.33u
XCINP17 cinp  q1    cap_cmim w=16.33u l=16.33u
XCINP18 cinp  q1    cap_cmim w=16.33u l=16.33u
XCINP19 cinp  q1    cap_cmim w=16.33u l=16.33u
XCINP20 cinp  q1    cap_cmim w=16.33u l=16.33u
XCINP21 cinp  q1    cap_cmim w=16.33u l=16.33u
XCINP22 cinp  q1    cap_cmim w=16.33u l=16.33u
XCINP23 cinp  q1    cap_cmim w=16.33u l=16.33u
XCINP24 cinp  q1    cap_cmim w=16.33u l=16.33u
XCINP25 cinp  q1    cap_cmim w=16.33u l=16.33u
XCINP26 cinp  q1    cap_cmim w=16.33u l=16.33u
XCINP27 cinp  q1    cap_cmim w=16.33u l=16.33u
XCINP28 cinp  q1    cap_cmim w=16.33u l=16.33u
XCINP29 cinp  q1    cap_cmim w=16.33u l=16.33u
XCINP30 cinp  q1    cap_cmim w=16.33u l=16.33u
XCINP31 cinp  q1    cap_cmim w=16.33u l=16.33u
XCINP32 cinp  q1    cap_cmim w=16.33u l=16.33u
XCINP33 cinp  q1    cap_cmim w=16.33u l=16.33u
XCINP34 cinp  q1    cap_cmim w=16.33u l=16.33u
XCINP35 cinp  q1    cap_cmim w=16.33u l=16.33u
XCINP36 cinp  q1    cap_cmim w=16.33u l=16.33u
XCINP37 cinp  q1    cap_cmim w=16.33u l=16.33u
XCINP38 cinp  q1    cap_cmim w=16.33u l=16.33u
XCINP39 cinp  q1    cap_cmim w=16.33u l=16.33u
XCINP40 cinp  q1    cap_cmim w=16.33u l=16.33u
XCINP41 cinp  q1    cap_cmim w=16.33u l=16.33u
XCINP42 cinp  q1    cap_cmim w=16.33u l=16.33u
XCINP43 cinp  q1    cap_cmim w=16.33u l=16.33u
XCINP44 cinp  q1    cap_cmim w=16.33u l=16.33u
XCINP45 cinp  q1    cap_cmim w=16.33u l=16.33u
XCINP46 cinp  q1    cap_cmim w=16.33u l=16.33u
XCINP47 cinp  q1    cap_cmim w=16.33u l=16.33u
XCINP48 cinp  q1    cap_cmim w=16.33u l=16.33u
XCINP49 cinp  q1    cap_cmim w=16.33u l=16.33u
XCINN00 cinn  q2    cap_cmim w=16.33u l=16.33u
XCINN01 cinn  q2    cap_cmim w=16.33u l=16.33u
XCINN02 cinn  q2    cap_cmim w=16.33u l=16.33u
XCINN03 cinn  q2    cap_cmim w=16.33u l=16.33u
XCINN04 cinn  q2    cap_cmim w=16.33u l=16.33u
XCINN05 cinn  q2    cap_cmim w=16.33u l=16.33u
XCINN06 cinn  q2    cap_cmim w=16.33u l=16.33u
XCINN07 cinn  q2    cap_cmim w=16.33u l=16.33u
XCINN08 cinn  q2    cap_cmim w=16.33u l=16.33u
XCINN09 cinn  q2    cap_cmim w=16.33u l=16.33u
XCINN10 cinn  q2    cap_cmim w=16.33u l=16.33u
XCINN11 cinn  q2    cap_cmim w=16.33u l=16.33u
XCINN12 cinn  q2    cap_cmim w=16.33u l=16.33u
XCINN13 cinn  q2    cap_cmim w=16.33u l=16.33u
XCINN14 cinn  q2    cap_cmim w=16.33u l=16.33u
XCINN15 cinn  q2    cap_cmim w=16.33u l=16.33u
XCINN16 cinn  q2    cap_cmim w=16.33u l=16.33u
XCINN17 cinn  q2    cap_cmim w=16.33u l=16.33u
XCINN18 cinn  q2    cap_cmim w=16.33u l=16.33u
XCINN19 cinn  q2    cap_cmim w=16.33u l=16.33u
XCINN20 cinn  q2    cap_cmim w=16.33u l=16.33u
XCINN21 cinn  q2    cap_cmim w=16.33u l=16.33u
XCINN22 cinn  q2    cap_cmim w=16.33u l=16.33u
XCINN23 cinn  q2    cap_cmim w=16.33u l=16.33u
XCINN24 cinn  q2    cap_cmim w=16.33u l=16.33u
XCINN25 cinn  q2    cap_cmim w=16.33u l=16.33u
XCINN26 cinn  q2    cap_cmim w=16.33u l=16.33u
XCINN27 cinn  q2    cap_cmim w=16.33u l=16.33u
XCINN28 cinn  q2    cap_cmim w=16.33u l=16.33u
XCINN29 cinn  q2    cap_cmim w=16.33u l=16.33u
XCINN30 cinn  q2    cap_cmim w=16.33u l=16.33u
XCINN31 cinn  q2    cap_cmim w=16.33u l=16.33u
XCINN32 cinn  q2    cap_cmim w=16.33u l=16.33u
XCINN33 cinn  q2    cap_cmim w=16.33u l=16.33u
XCINN34 cinn  q2    cap_cmim w=16.33u l=16.33u
XCINN35 cinn  q2    cap_cmim w=16.33u l=16.33u
XCINN36 cinn  q2    cap_cmim w=16.33u l=16.33u
XCINN37 cinn  q2    cap_cmim w=16.33u l=16.33u
XCINN38 cinn  q2    cap_cmim w=16.33u l=16.33u
XCINN39 cinn  q2    cap_cmim w=16.33u l=16.33u
XCINN40 cinn  q2    cap_cmim w=16.33u l=16.33u
XCINN41 cinn  q2    cap_cmim w=16.33u l=16.33u
XCINN42 cinn  q2    cap_cmim w=16.33u l=16.33u
XCINN43 cinn  q2    cap_cmim w=16.33u l=16.33u
XCINN44 cinn  q2    cap_cmim w=16.33u l=16.33u
XCINN45 cinn  q2    cap_cmim w=16.33u l=16.33u
XCINN46 cinn  q2    cap_cmim w=16.33u l=16.33u
XCINN47 cinn  q2    cap_cmim w=16.33u l=16.33u
XCINN48 cinn  q2    cap_cmim w=16.33u l=16.33u
XCINN49 cinn  q2    cap_cmim w=16.33u l=16.33u

* COFF, 3 units a side
XCOFFP00 coffp refp  cap_cmim w=16.33u l=16.33u
XCOFFP01 coffp refp  cap_cmim w=16.33u l=16.33u
XCOFFP02 coffp refp  cap_cmim w=16.33u l=16.33u
XCOFFN00 coffn refn  cap_cmim w=16.33u l=16.33u
XCOFFN01 coffn refn  cap_cmim w=16.33u l=16.33u
XCOFFN02 coffn refn  cap_cmim w=16.33u l=16.33u

* CF, 10 units a side
XCFP00 sump  cfp   cap_cmim w=16.33u l=16.33u
XCFP01 sump  cfp   cap_cmim w=16.33u l=16.33u
XCFP02 sump  cfp   cap_cmim w=16.33u l=16.33u
XCFP03 sump  cfp   cap_cmim w=16.33u l=16.33u
XCFP04 sump  cfp   cap_cmim w=16.33u l=16.33u
XCFP05 sump  cfp   cap_cmim w=16.33u l=16.33u
XCFP06 sump  cfp   cap_cmim w=16.33u l=16.33u
XCFP07 sump  cfp   cap_cmim w=16.33u l=16.33u
XCFP08 sump  cfp   cap_cmim w=16.33u l=16.33u
XCFP09 sump  cfp   cap_cmim w=16.33u l=16.33u
XCFN00 sumn  cfn   cap_cmim w=16.33u l=16.33u
XCFN01 sumn  cfn   cap_cmim w=16.33u l=16.33u
XCFN02 sumn  cfn   cap_cmim w=16.33u l=16.33u
XCFN03 sumn  cfn   cap_cmim w=16.33u l=16.33u
XCFN04 sumn  cfn   cap_cmim w=16.33u l=16.33u
XCFN05 sumn  cfn   cap_cmim w=16.33u l=16.33u
XCFN06 sumn  cfn   cap_cmim w=16.33u l=16.33u
XCFN07 sumn  cfn   cap_cmim w=16.33u l=16.33u
XCFN08 sumn  cfn   cap_cmim w=16.33u l=16.33u
XCFN09 sumn  cfn   cap_cmim w=16.33u l=16.33u

* ------------------------------------------------------------------------------
* Input plates
* ------------------------------------------------------------------------------

* sample: right plates on vcm
XSVP1 cinp  samp   vcm vss sg13_hv_nmos w=1u l=0.45u
XSVP2 cinp  samp_b vcm vdd sg13_hv_pmos w=2u l=0.45u
XSVN1 cinn  samp   vcm vss sg13_hv_nmos w=1u l=0.45u
XSVN2 cinn  samp_b vcm vdd sg13_hv_pmos w=2u l=0.45u

* transfer A, straight (1 and 2 kOhm gates against 20 pF, tau under 50 ns)
XAP1 cinp xa   sump vss sg13_hv_nmos w=2u l=0.45u
XAP2 cinp xa_b sump vdd sg13_hv_pmos w=4u l=0.45u
XAN1 cinn xa   sumn vss sg13_hv_nmos w=2u l=0.45u
XAN2 cinn xa_b sumn vdd sg13_hv_pmos w=4u l=0.45u

* transfer B, crossed
XBP1 cinp xb   sumn vss sg13_hv_nmos w=2u l=0.45u
XBP2 cinp xb_b sumn vdd sg13_hv_pmos w=4u l=0.45u
XBN1 cinn xb   sump vss sg13_hv_nmos w=2u l=0.45u
XBN2 cinn xb_b sump vdd sg13_hv_pmos w=4u l=0.45u

* power-down: right plates to vss
* The pull-down is current limited, so the plate charge leaves through the npn
* ties at under 100 mV and the ramp still ends in 0.25 us, before a short
* enable pulse can restart the read.
XDP cinp pwr_b vss vss sg13_hv_nmos w=1u l=1u ; about 0.15 mA, 1.8 V in 0.25 us
XDN cinn pwr_b vss vss sg13_hv_nmos w=1u l=1u

* ------------------------------------------------------------------------------
* Offset subtraction
* ------------------------------------------------------------------------------

* reference plates, vref or vss as off selects
XRP1 refp off   vref vss sg13_hv_nmos w=1u l=0.45u
XRP2 refp off_b vref vdd sg13_hv_pmos w=2u l=0.45u
XRP3 refp off_b vss  vss sg13_hv_nmos w=1u l=0.45u
XRN1 refn off_b vref vss sg13_hv_nmos w=1u l=0.45u
XRN2 refn off   vref vdd sg13_hv_pmos w=2u l=0.45u
XRN3 refn off   vss  vss sg13_hv_nmos w=1u l=0.45u

* right plates follow the input plates
XOSP1 coffp samp   vcm vss sg13_hv_nmos w=0.5u l=0.45u
XOSP2 coffp samp_b vcm vdd sg13_hv_pmos w=1u   l=0.45u
XOSN1 coffn samp   vcm vss sg13_hv_nmos w=0.5u l=0.45u
XOSN2 coffn samp_b vcm vdd sg13_hv_pmos w=1u   l=0.45u
XOAP1 coffp xa     sump vss sg13_hv_nmos w=0.5u l=0.45u
XOAP2 coffp xa_b   sump vdd sg13_hv_pmos w=1u   l=0.45u
XOAN1 coffn xa     sumn vss sg13_hv_nmos w=0.5u l=0.45u
XOAN2 coffn xa_b   sumn vdd sg13_hv_pmos w=1u   l=0.45u
XOBP1 coffp xb     sumn vss sg13_hv_nmos w=0.5u l=0.45u
XOBP2 coffp xb_b   sumn vdd sg13_hv_pmos w=1u   l=0.45u
XOBN1 coffn xb     sump vss sg13_hv_nmos w=0.5u l=0.45u
XOBN2 coffn xb_b   sump vdd sg13_hv_pmos w=1u   l=0.45u
XODP  coffp pwr_b  vss  vss sg13_hv_nmos w=0.5u l=0.45u
XODN  coffn pwr_b  vss  vss sg13_hv_nmos w=0.5u l=0.45u

* ------------------------------------------------------------------------------
* Feedback plates
* ------------------------------------------------------------------------------

* auto-zero: output plates on vcm
XFZP1 cfp az   vcm vss sg13_hv_nmos w=1u l=0.45u
XFZP2 cfp az_b vcm vdd sg13_hv_pmos w=2u l=0.45u
XFZN1 cfn az   vcm vss sg13_hv_nmos w=1u l=0.45u
XFZN2 cfn az_b vcm vdd sg13_hv_pmos w=2u l=0.45u

* integrate: output plates on the crossed outputs, so each side is inverting
XFIP1 cfp int   outn vss sg13_hv_nmos w=2u l=0.45u
XFIP2 cfp int_b outn vdd sg13_hv_pmos w=4u l=0.45u
XFIN1 cfn int   outp vss sg13_hv_nmos w=2u l=0.45u
XFIN2 cfn int_b outp vdd sg13_hv_pmos w=4u l=0.45u

* power-down: output plates to vss
* Left floating, the output plates kept about 1.1 V through a short enable
* pulse, and at the restart the auto-zero switch took them to vcm, still near
* 0 V, which pulled the npn nodes below -0.1 V through CF and the plate
* couplings. Current limited like the input plates.
XFDP cfp pwr_b vss vss sg13_hv_nmos w=0.5u l=1u
XFDN cfn pwr_b vss vss sg13_hv_nmos w=0.5u l=1u

* ------------------------------------------------------------------------------
* npn nodes
* ------------------------------------------------------------------------------

* Ties hold the npn nodes near vss in power-down and carry the plate charge, so
* the collector-substrate junction never conducts. Off in a read, they leak far
* below the 2 uA low state.
XTQ1 q1 pwr_b vss vss sg13_hv_nmos w=8u l=0.45u ng=2 ; about 4 mS, node above -50 mV
XTQ2 q2 pwr_b vss vss sg13_hv_nmos w=8u l=0.45u ng=2

.ends sc_network
