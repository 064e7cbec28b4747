* ------------------------------------------------------------------------------
* channel.inc    channel, supplies and inputs shared by the channel benches
* ------------------------------------------------------------------------------

.include ../circuits/tempsense.sp

* KLU in place of Sparse 1.3 for the channel's matrix (design note "Run time
* of the channel benches"); .noise, which it breaks, is not run on the channel
.option klu

* vdd ramped at power-on so the run starts from a defined zero state; each
* deck drives vdd_logic (Vlogic) itself
Vvdd   vdd       0 PWL(0 0 200n {vdd})

* inputs through 1 kOhm, 2 ns edges (the deck drives enable_src and hold_src)
Vref_src    vref_src    0 1.2
Rref        vref_src    vref   1k
Vclk_src    clk_src     0 PULSE(0 {vdd_logic} 50n 2n 2n 123n 250n)
Rclk        clk_src     clk    1k
Vrst_src    rst_src     0 PWL(0 0 300n 0 302n {vdd_logic})
Rrst        rst_src     rst_n  1k
Renable     enable_src  enable 1k
Rhold       hold_src    hold   1k

Xchan vdd 0 vdd_logic clk rst_n enable hold vref outp outn valid tempsense

* ADC sampling load, 2 pF a side
XCLP outp 0 cap_cmim w=36.51u l=36.51u
XCLN outn 0 cap_cmim w=36.51u l=36.51u
