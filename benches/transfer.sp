channel transfer, one read each at -40, 27 and 85 C
* ------------------------------------------------------------------------------
* transfer.sp    channel reads across temperature
* ------------------------------------------------------------------------------

.include channel.inc

Vlogic vdd_logic 0 PWL(0 0 200n {vdd_logic})

Venable_src enable_src 0 PWL(0 0 1u 0 1.002u {vdd_logic})
Vhold_src   hold_src   0 0

.control
shell rm -f transfer_reads.txt
save outp outn valid
foreach degrees -40 27 85
  option temp=$degrees
  tran 50n 33u
  let vout = v(outp) - v(outn)
  meas tran vread avg vout from=32u to=33u
  meas tran valid_low min v(valid) from=32u to=33u
  echo $degrees $&vread $&valid_low >> transfer_reads.txt
end
.endc

.end
