Channel transistors, one read from enable at one temperature
* ------------------------------------------------------------------------------
* channel_read.sp    one channel read for the model comparison
* ------------------------------------------------------------------------------

.include ../benches/channel.inc

Vlogic vdd_logic 0 PWL(0 0 200n {vdd_logic})

Venable_src enable_src 0 PWL(0 0 1u 0 1.002u {vdd_logic})
Vhold_src   hold_src   0 0

* The model bench sets the temperature of each of its three runs here.
.control
set read_temp = 27
option temp=$read_temp
save outp outn valid
tran 50n 33u
let vout = v(outp) - v(outn)
meas tran vread avg vout from=32u to=33u
meas tran valid_low min v(valid) from=32u to=33u
echo $read_temp $&vread $&valid_low > channel_read.txt
wrdata channel_waveform.txt vout v(valid)
.endc

.end
