* ------------------------------------------------------------------------------
* tempsense.sp    sensor channel with its co-simulated sequencer
* ------------------------------------------------------------------------------

.include sequencer_cosim.sp
.include tempsense_core.sp

.subckt tempsense vdd vss vdd_logic clk rst_n enable hold ref_read trim_write
+ trim0 trim1 trim2 trim3 trim4 trim5 outp outn valid

Xseq  vdd_logic vss clk rst_n enable hold ref_read trim_write trim0 trim1 trim2 trim3 trim4 trim5
+ supply_ok pwr az int samp xa xb chop off
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17
+ code0 code1 code2 code3 code4 code5 valid sequencer_cosim

Xcore vdd vss vdd_logic outp outn supply_ok pwr az int samp xa xb chop off
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17
+ code0 code1 code2 code3 code4 code5 tempsense_core

.ends tempsense
