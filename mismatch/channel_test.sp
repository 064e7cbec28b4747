channel under mismatch, three reads each at -40 and 85 C
* ------------------------------------------------------------------------------
* channel_test.sp    reads at both ends of the range
* ------------------------------------------------------------------------------

.include ../benches/channel.inc

Vlogic vdd_logic 0 PWL(0 0 200n {vdd_logic})

Venable_src enable_src 0 PULSE(0 {vdd_logic} 1u 2n 2n 32u 33u 3)
Vhold_src   hold_src   0 0

.control
shell rm -f test_reads.txt
save outp outn valid
foreach degrees -40 85
  option temp=$degrees
  tran 50n 99u
  let vout = v(outp) - v(outn)
  foreach read 0 1 2
    let stop = 33u*$read + 32.8u
    let start = stop - 0.5u
    meas tran vread avg vout from=$&start to=$&stop
    meas tran valid_low min v(valid) from=$&start to=$&stop
    echo $degrees $read $&vread $&valid_low >> test_reads.txt
  end
end
.endc

.end
