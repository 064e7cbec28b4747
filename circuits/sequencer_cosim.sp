* ------------------------------------------------------------------------------
* sequencer_cosim.sp    co-simulated sequencer behind XSPICE bridges
* ------------------------------------------------------------------------------

.subckt sequencer_cosim vdd_logic vss clk rst_n enable hold ref_read trim_write
+ trim0 trim1 trim2 trim3 trim4 trim5 supply_ok
+ pwr az int samp xa xb chop off
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17
+ code0 code1 code2 code3 code4 code5 valid

* input bridges
* One threshold at mid-supply, so a slow input edge never reads as unknown.
Ainputs [%vd(clk vss) %vd(rst_n vss) %vd(enable vss) %vd(hold vss) %vd(supply_ok vss)
+ %vd(ref_read vss) %vd(trim_write vss) %vd(trim5 vss) %vd(trim4 vss) %vd(trim3 vss)
+ %vd(trim2 vss) %vd(trim1 vss) %vd(trim0 vss)]
+ [dclk drst_n denable dhold dsupply_ok dref_read dtrim_write
+ dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0] input_bridge
.model input_bridge adc_bridge in_low={vdd_logic/2} in_high={vdd_logic/2}

* sequencer, Verilator build of the RTL
* Icarus's run-time library cannot start a second run in one ngspice process,
* so a deck with several transients co-simulates the Verilator build, whose
* thin top has one input and one output vector. Bits enter MSB first.
Asequencer [dclk drst_n denable dhold dsupply_ok dref_read dtrim_write
+ dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0]
+ [dpwr daz dint dsamp dxa dxb dchop doff
+ ds17 ds16 ds15 ds14 ds13 ds12 ds11 ds10 ds9 ds8 ds7 ds6 ds5 ds4 ds3 ds2 ds1 ds0
+ dvalid dcode5 dcode4 dcode3 dcode2 dcode1 dcode0] sequencer_model
.model sequencer_model d_cosim simulation="$ROOT/build/sequencer_vector.so"

* output bridges, referred to vss
Aoutputs [dpwr daz dint dsamp dxa dxb dchop doff
+ ds0 ds1 ds2 ds3 ds4 ds5 ds6 ds7 ds8 ds9 ds10 ds11 ds12 ds13 ds14 ds15 ds16 ds17
+ dvalid dcode5 dcode4 dcode3 dcode2 dcode1 dcode0] [
+ %vd(pwr_raw vss) %vd(az_raw vss) %vd(int_raw vss) %vd(samp_raw vss) %vd(xa_raw vss) %vd(xb_raw vss)
+ %vd(chop_raw vss) %vd(off_raw vss) %vd(s0_raw vss) %vd(s1_raw vss) %vd(s2_raw vss) %vd(s3_raw vss)
+ %vd(s4_raw vss) %vd(s5_raw vss) %vd(s6_raw vss) %vd(s7_raw vss) %vd(s8_raw vss) %vd(s9_raw vss)
+ %vd(s10_raw vss) %vd(s11_raw vss) %vd(s12_raw vss) %vd(s13_raw vss) %vd(s14_raw vss) %vd(s15_raw vss)
+ %vd(s16_raw vss) %vd(s17_raw vss) %vd(valid_raw vss) %vd(code5_raw vss) %vd(code4_raw vss)
+ %vd(code3_raw vss) %vd(code2_raw vss) %vd(code1_raw vss) %vd(code0_raw vss)
+ ] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd_logic} out_undef=0

* line buffers
Xbuffer_pwr   pwr   pwr_raw   vdd_logic vss sg13g2_buf_2
Xbuffer_az    az    az_raw    vdd_logic vss sg13g2_buf_2
Xbuffer_int   int   int_raw   vdd_logic vss sg13g2_buf_2
Xbuffer_samp  samp  samp_raw  vdd_logic vss sg13g2_buf_2
Xbuffer_xa    xa    xa_raw    vdd_logic vss sg13g2_buf_2
Xbuffer_xb    xb    xb_raw    vdd_logic vss sg13g2_buf_2
Xbuffer_chop  chop  chop_raw  vdd_logic vss sg13g2_buf_2
Xbuffer_off   off   off_raw   vdd_logic vss sg13g2_buf_2
Xbuffer_s0    s0    s0_raw    vdd_logic vss sg13g2_buf_2
Xbuffer_s1    s1    s1_raw    vdd_logic vss sg13g2_buf_2
Xbuffer_s2    s2    s2_raw    vdd_logic vss sg13g2_buf_2
Xbuffer_s3    s3    s3_raw    vdd_logic vss sg13g2_buf_2
Xbuffer_s4    s4    s4_raw    vdd_logic vss sg13g2_buf_2
Xbuffer_s5    s5    s5_raw    vdd_logic vss sg13g2_buf_2
Xbuffer_s6    s6    s6_raw    vdd_logic vss sg13g2_buf_2
Xbuffer_s7    s7    s7_raw    vdd_logic vss sg13g2_buf_2
Xbuffer_s8    s8    s8_raw    vdd_logic vss sg13g2_buf_2
Xbuffer_s9    s9    s9_raw    vdd_logic vss sg13g2_buf_2
Xbuffer_s10   s10   s10_raw   vdd_logic vss sg13g2_buf_2
Xbuffer_s11   s11   s11_raw   vdd_logic vss sg13g2_buf_2
Xbuffer_s12   s12   s12_raw   vdd_logic vss sg13g2_buf_2
Xbuffer_s13   s13   s13_raw   vdd_logic vss sg13g2_buf_2
Xbuffer_s14   s14   s14_raw   vdd_logic vss sg13g2_buf_2
Xbuffer_s15   s15   s15_raw   vdd_logic vss sg13g2_buf_2
Xbuffer_s16   s16   s16_raw   vdd_logic vss sg13g2_buf_2
Xbuffer_s17   s17   s17_raw   vdd_logic vss sg13g2_buf_2
Xbuffer_code5 code5 code5_raw vdd_logic vss sg13g2_buf_2
Xbuffer_code4 code4 code4_raw vdd_logic vss sg13g2_buf_2
Xbuffer_code3 code3 code3_raw vdd_logic vss sg13g2_buf_2
Xbuffer_code2 code2 code2_raw vdd_logic vss sg13g2_buf_2
Xbuffer_code1 code1 code1_raw vdd_logic vss sg13g2_buf_2
Xbuffer_code0 code0 code0_raw vdd_logic vss sg13g2_buf_2
Xbuffer_valid valid valid_raw vdd_logic vss sg13g2_buf_2

.ends sequencer_cosim
