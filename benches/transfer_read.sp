Channel transistors, one read from enable at one temperature
* ------------------------------------------------------------------------------
* transfer_read.sp    one channel read of the transfer bench
* ------------------------------------------------------------------------------

.include channel.inc

Vlogic vdd_logic 0 PWL(0 0 200n {vdd_logic})

Venable_src   enable_src   0 PWL(0 0 1u 0 1.002u {vdd_logic})
Vhold_src     hold_src     0 0
Vref_read_src ref_read_src 0 0
* trim code written on the clk edge at 550 ns, after rst_n, before enable
Vtrim_write_src trim_write_src 0 PWL(0 0 425n 0 427n {vdd_logic} 673n {vdd_logic} 675n 0)

* The transfer bench sets the temperature of each of its three runs here,
* and the trim code in channel.inc.
.control
set read_temp = 27
option temp=$read_temp
save outp outn valid
tran 50n 33u
let vout = v(outp) - v(outn)
meas tran vread avg vout from=32u to=33u
meas tran valid_low min v(valid) from=32u to=33u
echo $read_temp $&vread $&valid_low > transfer_read.txt
wrdata channel_waveform.txt vout v(valid)
.endc

.end
