channel under mismatch, three reads each at -40 and 85 C
* ------------------------------------------------------------------------------
* channel_test.sp    reads at both ends of the range
* ------------------------------------------------------------------------------

.include ../benches/channel.inc

Vlogic vdd_logic 0 PWL(0 0 200n {vdd_logic})

Venable_src enable_src 0 PULSE(0 {vdd_logic} 1u 2n 2n 32u 33u 3)
Vhold_src   hold_src   0 0
Vref_read_src ref_read_src 0 0
* trim code written on the clk edge at 550 ns, after rst_n, before enable
Vtrim_write_src trim_write_src 0 PWL(0 0 425n 0 427n {vdd_logic} 673n {vdd_logic} 675n 0)

.control
shell rm -f test_reads.txt
* this sample's own trim code: vref 17 us into a first read at mid-code and
* at the code that the design step points to, then the code between them
save outp outn valid xchan.xcore.vref
option temp=27
* Vectors stay in the plot of their own transient, so what the next one
* needs is carried in variables.
tran 50n 18u
meas tran vref_mid avg v(xchan.xcore.vref) from=17u to=18u
let first = 32 + floor((1.2 - vref_mid)/1.2e-3 + 0.5)
set first_code = "$&first"
set mid_vref = "$&vref_mid"
alterparam trim_code = $first_code
reset
tran 50n 18u
meas tran vref_first avg v(xchan.xcore.vref) from=17u to=18u
let first = $first_code
let vref_mid = $mid_vref
let step = (first ne 32)*(vref_first - vref_mid)/(first - 32 + (first eq 32)) + (first eq 32)*1.2e-3
let code = first + floor((1.2 - vref_first)/step + 0.5)
let code = code*(code ge 0)*(code le 63) + 63*(code gt 63)
echo trim_code = $&code
alterparam trim_code = $&code
reset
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
