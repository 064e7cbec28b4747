* ------------------------------------------------------------------------------
* channel.inc    channel, supplies and inputs shared by the channel benches
* ------------------------------------------------------------------------------

.include ../circuits/tempsense.sp

* KLU in place of Sparse 1.3 for the channel's matrix (design note "Run time
* of the channel benches"); .noise, which it breaks, is not run on the channel
.option klu

* Truncation tolerance 3 rather than the 1 that ngspice takes whenever XSPICE
* devices are present: a sixth fewer Newton iterations in a read at tt, its
* output and those of the 30 offset samples within 0.2 uV, and every sample
* ran (design note "CPU time of a channel read"). At 7, the read at tt and 5
* of the 30 offset samples stopped with 'timestep too small' where the array's
* current reaches the npn pair. ngspice keeps the first xtrtol that a deck
* gives, so a deck that includes this file can set its own before it.
.option xtrtol=3

* vdd ramped at power-on so the run starts from a defined zero state; each
* deck drives vdd_logic (Vlogic) itself
Vvdd   vdd       0 PWL(0 0 200n {vdd})

* inputs through 1 kOhm, 2 ns edges (the deck drives enable_src, hold_src,
* ref_read_src and trim_write_src)
Vclk_src        clk_src        0          PULSE(0 {vdd_logic} 50n 2n 2n 123n 250n)
Rclk            clk_src        clk        1k
Vrst_src        rst_src        0          PWL(0 0 300n 0 302n {vdd_logic})
Rrst            rst_src        rst_n      1k
Renable         enable_src     enable     1k
Rhold           hold_src       hold       1k
Rref_read       ref_read_src   ref_read   1k

* trim code; each deck drives trim_write_src, and without a write after
* rst_n or a vdd_logic dip valid never rises
.param trim_code = 32
Rtrim_write     trim_write_src trim_write 1k
Vtrim0_src      trim0_src      0          {vdd_logic*(floor(trim_code/1)-2*floor(trim_code/2))}
Vtrim1_src      trim1_src      0          {vdd_logic*(floor(trim_code/2)-2*floor(trim_code/4))}
Vtrim2_src      trim2_src      0          {vdd_logic*(floor(trim_code/4)-2*floor(trim_code/8))}
Vtrim3_src      trim3_src      0          {vdd_logic*(floor(trim_code/8)-2*floor(trim_code/16))}
Vtrim4_src      trim4_src      0          {vdd_logic*(floor(trim_code/16)-2*floor(trim_code/32))}
Vtrim5_src      trim5_src      0          {vdd_logic*(floor(trim_code/32)-2*floor(trim_code/64))}
Rtrim0          trim0_src      trim0      1k
Rtrim1          trim1_src      trim1      1k
Rtrim2          trim2_src      trim2      1k
Rtrim3          trim3_src      trim3      1k
Rtrim4          trim4_src      trim4      1k
Rtrim5          trim5_src      trim5      1k

Xchan vdd 0 vdd_logic clk rst_n enable hold ref_read trim_write trim0 trim1 trim2 trim3 trim4 trim5
+ outp outn valid tempsense

* ADC sampling load, 2 pF a side
XCLP outp 0 cap_cmim w=36.51u l=36.51u
XCLN outn 0 cap_cmim w=36.51u l=36.51u
