* ------------------------------------------------------------------------------
* tempsense_core.sp    analog channel with its level shifters
* ------------------------------------------------------------------------------

.include bias.sp
.include array.sp
.include npn_pair.sp
.include amplifier.sp
.include sc_network.sp
.include level_shifter.sp
.include supply_detector.sp
.include bandgap.sp

.subckt tempsense_core vdd vss vdd_logic outp outn supply_ok pwr az int samp xa xb chop off
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17
+ code0 code1 code2 code3 code4 code5

* ------------------------------------------------------------------------------
* Analog blocks
* ------------------------------------------------------------------------------

Xbias  vdd vss hv_pwr hv_pwr_b iarray iamp vcm vcm bias

Xarray vdd vss hv_pwr hv_pwr_b iarray gate gate
+ hv_s0 hv_s1 hv_s2 hv_s3 hv_s4 hv_s5 hv_s6 hv_s7 hv_s8 hv_s9 hv_s10 hv_s11 hv_s12 hv_s13 hv_s14 hv_s15 hv_s16 hv_s17
+ hv_s0_b hv_s1_b hv_s2_b hv_s3_b hv_s4_b hv_s5_b hv_s6_b hv_s7_b hv_s8_b hv_s9_b hv_s10_b hv_s11_b hv_s12_b hv_s13_b hv_s14_b hv_s15_b hv_s16_b hv_s17_b
+ q1 q2 array

Xnpn   q1 q2 vss npn_pair

Xamp   vdd vss hv_pwr hv_pwr_b iamp vcm sump sumn outp outn outp outn hv_az hv_az_b hv_chop hv_chop_b amplifier

Xsc    vdd vss hv_pwr hv_pwr_b q1 q2 sump sumn outp outn vcm vref
+ hv_samp hv_samp_b hv_xa hv_xa_b hv_xb hv_xb_b hv_az hv_az_b hv_int hv_int_b hv_off hv_off_b sc_network

Xbg    vdd vss hv_pwr hv_pwr_b hv_t0 hv_t1 hv_t2 hv_t3 hv_t4 hv_t5
+ hv_t0_b hv_t1_b hv_t2_b hv_t3_b hv_t4_b hv_t5_b vref bandgap

* ------------------------------------------------------------------------------
* Level shifters
* ------------------------------------------------------------------------------

* While vdd_logic is absent or low, every shifter is held in its power-down
* state and the sequencer is cleared.
Xdetect vdd vss vdd_logic good bad supply_ok supply_detector

XLpwr   vdd vss vdd_logic pwr   hv_pwr   hv_pwr_b good bad level_shifter
XLaz    vdd vss vdd_logic az    hv_az    hv_az_b good bad level_shifter
XLint   vdd vss vdd_logic int   hv_int   hv_int_b good bad level_shifter
XLsamp  vdd vss vdd_logic samp  hv_samp  hv_samp_b good bad level_shifter
XLxa    vdd vss vdd_logic xa    hv_xa    hv_xa_b good bad level_shifter
XLxb    vdd vss vdd_logic xb    hv_xb    hv_xb_b good bad level_shifter
XLchop  vdd vss vdd_logic chop  hv_chop  hv_chop_b good bad level_shifter
XLoff   vdd vss vdd_logic off   hv_off   hv_off_b good bad level_shifter
XLs0    vdd vss vdd_logic s0    hv_s0    hv_s0_b good bad level_shifter
XLs1    vdd vss vdd_logic s1    hv_s1    hv_s1_b good bad level_shifter
XLs2    vdd vss vdd_logic s2    hv_s2    hv_s2_b good bad level_shifter
XLs3    vdd vss vdd_logic s3    hv_s3    hv_s3_b good bad level_shifter
XLs4    vdd vss vdd_logic s4    hv_s4    hv_s4_b good bad level_shifter
XLs5    vdd vss vdd_logic s5    hv_s5    hv_s5_b good bad level_shifter
XLs6    vdd vss vdd_logic s6    hv_s6    hv_s6_b good bad level_shifter
XLs7    vdd vss vdd_logic s7    hv_s7    hv_s7_b good bad level_shifter
XLs8    vdd vss vdd_logic s8    hv_s8    hv_s8_b good bad level_shifter
XLs9    vdd vss vdd_logic s9    hv_s9    hv_s9_b good bad level_shifter
XLs10   vdd vss vdd_logic s10   hv_s10   hv_s10_b good bad level_shifter
XLs11   vdd vss vdd_logic s11   hv_s11   hv_s11_b good bad level_shifter
XLs12   vdd vss vdd_logic s12   hv_s12   hv_s12_b good bad level_shifter
XLs13   vdd vss vdd_logic s13   hv_s13   hv_s13_b good bad level_shifter
XLs14   vdd vss vdd_logic s14   hv_s14   hv_s14_b good bad level_shifter
XLs15   vdd vss vdd_logic s15   hv_s15   hv_s15_b good bad level_shifter
XLs16   vdd vss vdd_logic s16   hv_s16   hv_s16_b good bad level_shifter
XLs17   vdd vss vdd_logic s17   hv_s17   hv_s17_b good bad level_shifter

* trim code to the bandgap
XLt0    vdd vss vdd_logic code0 hv_t0    hv_t0_b  good bad level_shifter
XLt1    vdd vss vdd_logic code1 hv_t1    hv_t1_b  good bad level_shifter
XLt2    vdd vss vdd_logic code2 hv_t2    hv_t2_b  good bad level_shifter
XLt3    vdd vss vdd_logic code3 hv_t3    hv_t3_b  good bad level_shifter
XLt4    vdd vss vdd_logic code4 hv_t4    hv_t4_b  good bad level_shifter
XLt5    vdd vss vdd_logic code5 hv_t5    hv_t5_b  good bad level_shifter

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

* analog routes across the channel
XWvcm    vcm    vss cparasitic c=150f
XWiarray iarray vss cparasitic c=50f
XWiamp   iamp   vss cparasitic c=50f
XWq1     q1     vss cparasitic c=80f
XWq2     q2     vss cparasitic c=80f
XWoutp   outp   vss cparasitic c=60f
XWoutn   outn   vss cparasitic c=60f
XWvref   vref   vss cparasitic c=100f

* detector lines along the shifter row
XWgood  good     vss cparasitic c=150f
XWbad   bad      vss cparasitic c=150f

* control lines from the shifter row
XWpwr   hv_pwr   vss cparasitic c=60f
XWpwr_b  hv_pwr_b  vss cparasitic c=60f
XWaz    hv_az    vss cparasitic c=60f
XWaz_b   hv_az_b   vss cparasitic c=60f
XWint   hv_int   vss cparasitic c=60f
XWint_b  hv_int_b  vss cparasitic c=60f
XWsamp  hv_samp  vss cparasitic c=60f
XWsamp_b hv_samp_b vss cparasitic c=60f
XWxa    hv_xa    vss cparasitic c=60f
XWxa_b   hv_xa_b   vss cparasitic c=60f
XWxb    hv_xb    vss cparasitic c=60f
XWxb_b   hv_xb_b   vss cparasitic c=60f
XWchop  hv_chop  vss cparasitic c=60f
XWchop_b hv_chop_b vss cparasitic c=60f
XWoff   hv_off   vss cparasitic c=60f
XWoff_b  hv_off_b  vss cparasitic c=60f
XWs0    hv_s0    vss cparasitic c=60f
XWs0_b   hv_s0_b   vss cparasitic c=60f
XWs1    hv_s1    vss cparasitic c=60f
XWs1_b   hv_s1_b   vss cparasitic c=60f
XWs2    hv_s2    vss cparasitic c=60f
XWs2_b   hv_s2_b   vss cparasitic c=60f
XWs3    hv_s3    vss cparasitic c=60f
XWs3_b   hv_s3_b   vss cparasitic c=60f
XWs4    hv_s4    vss cparasitic c=60f
XWs4_b   hv_s4_b   vss cparasitic c=60f
XWs5    hv_s5    vss cparasitic c=60f
XWs5_b   hv_s5_b   vss cparasitic c=60f
XWs6    hv_s6    vss cparasitic c=60f
XWs6_b   hv_s6_b   vss cparasitic c=60f
XWs7    hv_s7    vss cparasitic c=60f
XWs7_b   hv_s7_b   vss cparasitic c=60f
XWs8    hv_s8    vss cparasitic c=60f
XWs8_b   hv_s8_b   vss cparasitic c=60f
XWs9    hv_s9    vss cparasitic c=60f
XWs9_b   hv_s9_b   vss cparasitic c=60f
XWs10   hv_s10   vss cparasitic c=60f
XWs10_b  hv_s10_b  vss cparasitic c=60f
XWs11   hv_s11   vss cparasitic c=60f
XWs11_b  hv_s11_b  vss cparasitic c=60f
XWs12   hv_s12   vss cparasitic c=60f
XWs12_b  hv_s12_b  vss cparasitic c=60f
XWs13   hv_s13   vss cparasitic c=60f
XWs13_b  hv_s13_b  vss cparasitic c=60f
XWs14   hv_s14   vss cparasitic c=60f
XWs14_b  hv_s14_b  vss cparasitic c=60f
XWs15   hv_s15   vss cparasitic c=60f
XWs15_b  hv_s15_b  vss cparasitic c=60f
XWs16   hv_s16   vss cparasitic c=60f
XWs16_b  hv_s16_b  vss cparasitic c=60f
XWs17   hv_s17   vss cparasitic c=60f
XWs17_b  hv_s17_b  vss cparasitic c=60f
XWt0    hv_t0    vss cparasitic c=60f
XWt0_b   hv_t0_b   vss cparasitic c=60f
XWt1    hv_t1    vss cparasitic c=60f
XWt1_b   hv_t1_b   vss cparasitic c=60f
XWt2    hv_t2    vss cparasitic c=60f
XWt2_b   hv_t2_b   vss cparasitic c=60f
XWt3    hv_t3    vss cparasitic c=60f
XWt3_b   hv_t3_b   vss cparasitic c=60f
XWt4    hv_t4    vss cparasitic c=60f
XWt4_b   hv_t4_b   vss cparasitic c=60f
XWt5    hv_t5    vss cparasitic c=60f
XWt5_b   hv_t5_b   vss cparasitic c=60f

.ends tempsense_core
