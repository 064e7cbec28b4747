channel power-down current after a read
* ------------------------------------------------------------------------------
* powerdown.sp    supply currents in power-down
* ------------------------------------------------------------------------------

.include channel.inc

Vlogic vdd_logic 0 PWL(0 0 200n {vdd_logic})

Venable_src enable_src 0 PWL(0 0 1u 0 1.002u {vdd_logic} 33u {vdd_logic} 33.002u 0)
Vhold_src   hold_src   0 0
Vref_read_src ref_read_src 0 0
* trim code written on the clk edge at 550 ns, after rst_n, before enable
Vtrim_write_src trim_write_src 0 PWL(0 0 425n 0 427n {vdd_logic} 673n {vdd_logic} 675n 0)

.control
save i(Vvdd) i(Vlogic) enable valid
tran 50n 63u
let ivdd = -i(Vvdd)
let ilogic = -i(Vlogic)
wrdata powerdown_waves.txt ivdd ilogic v(enable) v(valid)
.endc

.end
