channel output sampled by a switched 2 pF ADC load in hold
* ------------------------------------------------------------------------------
* adc_load.sp    hold output under a switched ADC sampling load
* ------------------------------------------------------------------------------

.include channel.inc

Vlogic vdd_logic 0 PWL(0 0 200n {vdd_logic})

Venable_src enable_src 0 PWL(0 0 1u 0 1.002u {vdd_logic})
Vhold_src   hold_src   0 0
Vref_read_src ref_read_src 0 0
* trim code written on the clk edge at 550 ns, after rst_n, before enable
Vtrim_write_src trim_write_src 0 PWL(0 0 425n 0 427n {vdd_logic} 673n {vdd_logic} 675n 0)

* ------------------------------------------------------------------------------
* ADC sampler
* ------------------------------------------------------------------------------

* Two acquisitions of 0.5 us in hold, from 32 and 34 us. The sampling
* capacitors are reset between them, both to vss before the first and to
* opposite rails before the second, the largest common and differential kicks.
Vsample  sample_src  0 PWL(0 0 32u 0 32.002u {vdd} 32.5u {vdd} 32.502u 0
+ 34u 0 34.002u {vdd} 34.5u {vdd} 34.502u 0)
Vsampleb sampleb_src 0 PWL(0 {vdd} 32u {vdd} 32.002u 0 32.5u 0 32.502u {vdd}
+ 34u {vdd} 34.002u 0 34.5u 0 34.502u {vdd})
Vreset   reset_src   0 PWL(0 {vdd} 31.9u {vdd} 31.902u 0 32.6u 0 32.602u {vdd}
+ 33.9u {vdd} 33.902u 0 34.6u 0 34.602u {vdd})
Vresetb  resetb_src  0 PWL(0 0 31.9u 0 31.902u {vdd} 32.6u {vdd} 32.602u 0
+ 33.9u 0 33.902u {vdd} 34.6u {vdd} 34.602u 0)
Rsample  sample_src  sample  1k
Rsampleb sampleb_src sampleb 1k
Rreset   reset_src   reset   1k
Rresetb  resetb_src  resetb  1k

* reset levels, vss for the first acquisition and opposite rails for the second
Vlevelp  levelp 0 0
Vleveln  leveln 0 PWL(0 0 33u 0 33.002u {vdd})

* sampling switches
XSWP1 outp sample  adcp vss sg13_hv_nmos w=10u l=0.45u ng=2
XSWP2 outp sampleb adcp vdd sg13_hv_pmos w=20u l=0.45u ng=4
XSWN1 outn sample  adcn vss sg13_hv_nmos w=10u l=0.45u ng=2
XSWN2 outn sampleb adcn vdd sg13_hv_pmos w=20u l=0.45u ng=4

* reset switches
XRSP1 adcp reset  levelp vss sg13_hv_nmos w=4u l=0.45u ng=1
XRSP2 adcp resetb levelp vdd sg13_hv_pmos w=8u l=0.45u ng=2
XRSN1 adcn reset  leveln vss sg13_hv_nmos w=4u l=0.45u ng=1
XRSN2 adcn resetb leveln vdd sg13_hv_pmos w=8u l=0.45u ng=2

* sampling capacitors, 2 pF a side
XCSP adcp 0 cap_cmim w=36.51u l=36.51u
XCSN adcn 0 cap_cmim w=36.51u l=36.51u

.control
save outp outn adcp adcn valid sample
tran 20n 36u 0 20n
let vout = v(outp) - v(outn)
let vadc = v(adcp) - v(adcn)
wrdata adc_load_waves.txt vout vadc v(valid) v(sample)
.endc

.end
