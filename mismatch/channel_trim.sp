channel under mismatch, nine reads at 27 C for the trim
* ------------------------------------------------------------------------------
* channel_trim.sp    one pointer cycle of reads at the trim temperature
* ------------------------------------------------------------------------------

.include ../benches/channel.inc

Vlogic vdd_logic 0 PWL(0 0 200n {vdd_logic})

* nine reads of 32 us, 1 us of power-down between them
Venable_src enable_src 0 PULSE(0 {vdd_logic} 1u 2n 2n 32u 33u 9)
Vhold_src   hold_src   0 0

.control
shell rm -f trim_reads.txt
save outp outn valid
option temp=27
tran 50n 297u
let vout = v(outp) - v(outn)
foreach read 0 1 2 3 4 5 6 7 8
  let stop = 33u*$read + 32.8u
  let start = stop - 0.5u
  meas tran vread avg vout from=$&start to=$&stop
  meas tran valid_low min v(valid) from=$&start to=$&stop
  echo 27 $read $&vread $&valid_low >> trim_reads.txt
end
.endc

.end
