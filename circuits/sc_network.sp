* ------------------------------------------------------------------------------
* sc_network.sp    switched-capacitor input, reference and feedback network
* ------------------------------------------------------------------------------

.subckt sc_network vdd vss pwr pwr_b q1 q2 sump sumn outp outn vcm vref
+ samp samp_b xa xa_b xb xb_b az az_b int int_b off off_b

* ------------------------------------------------------------------------------
* Capacitors
* ------------------------------------------------------------------------------

* Unit 0.4 pF is 16.33 um square. Each capacitor is one instance of its whole
* area, because the kit's mismatch scales with area exactly as for separate units.
* Bottom plates face the npn and reference nodes, which are driven.
XCINP  cinp  q1    cap_cmim w=115.47u l=115.47u
XCINN  cinn  q2    cap_cmim w=115.47u l=115.47u
XCOFFP coffp refp  cap_cmim w=28.28u  l=28.28u
XCOFFN coffn refn  cap_cmim w=28.28u  l=28.28u
XCFP   sump  cfp   cap_cmim w=51.64u  l=51.64u
XCFN   sumn  cfn   cap_cmim w=51.64u  l=51.64u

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
XDP cinp pwr_b vss vss sg13_hv_nmos w=1u l=0.45u
XDN cinn pwr_b vss vss sg13_hv_nmos w=1u l=0.45u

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

* ------------------------------------------------------------------------------
* npn nodes
* ------------------------------------------------------------------------------

* Weak ties hold the npn nodes at vss in power-down, so no junction is driven by
* a falling plate. Off in a read, they leak far below the 2 uA low state.
XTQ1 q1 pwr_b vss vss sg13_hv_nmos w=0.3u l=2u
XTQ2 q2 pwr_b vss vss sg13_hv_nmos w=0.3u l=2u

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

* bottom plates, about 0.02 fF/um2 to the substrate
XWQ1  q1   vss cparasitic c=300f
XWQ2  q2   vss cparasitic c=300f
XWRP  refp vss cparasitic c=30f
XWRN  refn vss cparasitic c=30f
XWFP  cfp  vss cparasitic c=80f
XWFN  cfn  vss cparasitic c=80f

* summing and plate routes
XWSP  sump  vss cparasitic c=40f
XWSN  sumn  vss cparasitic c=40f
XWCP  cinp  vss cparasitic c=30f
XWCN  cinn  vss cparasitic c=30f

.ends sc_network
