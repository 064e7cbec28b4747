channel residual offset, hold mode
* ------------------------------------------------------------------------------
* offset.sp    residual offset after auto-zero and chopping
* ------------------------------------------------------------------------------

.include channel.inc

Vlogic vdd_logic 0 PWL(0 0 200n {vdd_logic})

* hold freezes the steering and the offset references, so only offsets remain
Venable_src enable_src 0 PWL(0 0 1u 0 1.002u {vdd_logic})
Vhold_src   hold_src   0 {vdd_logic}
Vref_read_src ref_read_src 0 0
* trim code written on the clk edge at 550 ns, after rst_n, before enable
Vtrim_write_src trim_write_src 0 PWL(0 0 425n 0 427n {vdd_logic} 673n {vdd_logic} 675n 0)

.control
shell rm -f offset_read.txt
save outp outn valid
tran 50n 32u
let vout = v(outp) - v(outn)
meas tran vread avg vout from=31.6u to=32u
meas tran valid_low min v(valid) from=31.6u to=32u
echo $&vread $&valid_low > offset_read.txt
.endc

.end
