* ------------------------------------------------------------------------------
* tempsense.sp    sensor channel with its co-simulated sequencer
* ------------------------------------------------------------------------------

.include sequencer_cosim.sp
.include tempsense_core.sp

.subckt tempsense vdd vss vdd_logic clk rst_n enable hold vref outp outn valid

Xseq  vdd_logic vss clk rst_n enable hold supply_ok pwr az int samp xa xb chop off
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 valid sequencer_cosim

Xcore vdd vss vdd_logic vref outp outn supply_ok pwr az int samp xa xb chop off
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 tempsense_core

.ends tempsense
