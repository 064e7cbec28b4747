* ------------------------------------------------------------------------------
* level_shifter.sp    1.2 V to 3.3 V shifter with both outputs
* ------------------------------------------------------------------------------

.subckt level_shifter vdd vss vdd_logic in out out_b good bad

* input complement on vdd_logic
* The pull-down is an hv device because the lv NMOS leaks 7 nA at fast_hot
* whatever its length, more than the shifter's budget.
XMLP  in_b  in    vdd_logic vdd_logic sg13_lv_pmos w=0.5u l=0.5u ng=1 ; long L, 0.2 nA at fast_hot
XMLN  in_b  in    vss       vss       sg13_hv_nmos w=0.5u l=0.5u ng=1 ; 18 uA at 1.08 V, 3 pA off

* pull-downs and cross-coupled pair
XMN1  node_b in   cut  vss  sg13_hv_nmos w=4u   l=0.45u ng=2 ; 130 uA at 1.08 V gate, ss -40 C
XMN2  node   in_b vss  vss  sg13_hv_nmos w=4u   l=0.45u ng=2 ; same as XMN1
XMP1  node_b node vdd  vdd  sg13_hv_pmos w=0.5u l=2u    ng=1 ; 22 uA, 6:1 below the pull-down at slow_cold
XMP2  node   node_b vdd vdd sg13_hv_pmos w=0.5u l=2u    ng=1 ; same as XMP1

* power-down state while vdd_logic is absent
* bad pulls node low (out low, out_b high), and good opens the other pull-down
* so that a half-powered input cannot fight it.
XMF1  node   bad  vss  vss  sg13_hv_nmos w=1u   l=0.45u ng=1 ; 6:1 over XMP2
XMF2  cut    good vss  vss  sg13_hv_nmos w=8u   l=0.45u ng=2 ; full vdd gate, little loss in series with XMN1

* out driver
XMP3  drive_b node vdd vdd  sg13_hv_pmos w=2u   l=0.45u ng=1 ; small first stage, light core load
XMN3  drive_b node vss vss  sg13_hv_nmos w=1u   l=0.45u ng=1 ; ratioed to XMP3
XMP4  out drive_b  vdd vdd  sg13_hv_pmos w=16u  l=0.45u ng=4 ; 5 pF in under 10 ns at slow_cold
XMN4  out drive_b  vss vss  sg13_hv_nmos w=8u   l=0.45u ng=2 ; 5 pF in under 10 ns at slow_cold

* out_b driver
XMP5  drive  node_b vdd vdd sg13_hv_pmos w=2u   l=0.45u ng=1 ; same as XMP3
XMN5  drive  node_b vss vss sg13_hv_nmos w=1u   l=0.45u ng=1 ; same as XMN3
XMP6  out_b drive   vdd vdd sg13_hv_pmos w=16u  l=0.45u ng=4 ; same as XMP4
XMN6  out_b drive   vss vss sg13_hv_nmos w=8u   l=0.45u ng=2 ; same as XMN4

.ends level_shifter
