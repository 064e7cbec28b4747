channel wake-up, two reads between power-downs
* ------------------------------------------------------------------------------
* wakeup.sp    wake-up, active current and npn junction voltage
* ------------------------------------------------------------------------------

.include channel.inc

Vlogic vdd_logic 0 PWL(0 0 200n {vdd_logic})

* power-down, read, a 150 ns enable pulse, read, power-down
Venable_src enable_src 0 PWL(0 0 2u 0 2.002u {vdd_logic} 36u {vdd_logic} 36.002u 0
+ 36.15u 0 36.152u {vdd_logic} 74u {vdd_logic} 74.002u 0)
Vhold_src   hold_src   0 0

* the second read is a reference read: ref_read rises in the first read, after
* its start, and falls after the second has taken it
Vref_read_src ref_read_src 0 PWL(0 0 20u 0 20.002u {vdd_logic} 40u {vdd_logic} 40.002u 0)
* trim code written on the clk edge at 550 ns, after rst_n, before enable
Vtrim_write_src trim_write_src 0 PWL(0 0 425n 0 427n {vdd_logic} 673n {vdd_logic} 675n 0)

.control
save outp outn valid enable i(Vvdd) xchan.xcore.q1 xchan.xcore.q2 xchan.xcore.vcm xchan.xcore.hv_samp xchan.xcore.vref
tran 50n 78u
let vout = v(outp) - v(outn)
let ivdd = -i(Vvdd)
wrdata wakeup_waves.txt vout ivdd v(enable) v(valid) v(xchan.xcore.q1) v(xchan.xcore.q2) v(xchan.xcore.vcm) v(xchan.xcore.hv_samp) v(xchan.xcore.vref)
.endc

.end
