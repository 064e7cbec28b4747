channel with the logic supply absent, ramping and dipping
* ------------------------------------------------------------------------------
* supply.sp    logic supply absent, ramped and dipped under vdd
* ------------------------------------------------------------------------------

* Truncation tolerance 1, as ngspice sets it for XSPICE devices: the bench
* stopped with 'timestep too small' at 3. Given before the include, since
* ngspice keeps the first xtrtol of a deck.
.option xtrtol=1

.include channel.inc

* Sparse 1.3, as before the other channel benches moved to KLU: with the
* npn13G2 at zero current through a long power-down, this bench stopped with
* 'timestep too small' under each looser setting tried
.option sparse

* vdd_logic absent for 8 us, ramped over 10 us, then dipped to 0.3 V for 1 us
* in transfer 1 of the first read and again after its valid
Vlogic vdd_logic 0 PWL(0 0 8u 0 18u {vdd_logic}
+ 38u {vdd_logic} 38.02u 0.3 39u 0.3 39.02u {vdd_logic}
+ 72u {vdd_logic} 72.02u 0.3 73u 0.3 73.02u {vdd_logic})

* enable from 21 us
Venable_src enable_src 0 PWL(0 0 21u 0 21.002u {vdd_logic})
Vhold_src   hold_src   0 0
Vref_read_src ref_read_src 0 0

* Every dip clears the code-written flag, so the code is written again as
* vdd_logic returns, over the clk edges before the restarted read takes the
* flag; the first write follows the ramp.
Vtrim_write_src trim_write_src 0 PWL(0 0 18.9u 0 18.902u {vdd_logic} 19.2u {vdd_logic} 19.202u 0
+ 39.1u 0 39.102u {vdd_logic} 39.6u {vdd_logic} 39.602u 0
+ 73.1u 0 73.102u {vdd_logic} 73.6u {vdd_logic} 73.602u 0)

.control
* The npn13G2's self-heating is turned off (its rth scales with selft): with
* it, the pair stopped at fast_hot with 'timestep too small' at the second
* dip, once the bandgap was in the channel. The pair heats by about 0.07 K,
* which bears on none of this bench's currents or restart times.
alterparam npn13g2 selft=0
reset
save outp outn valid vdd_logic i(Vvdd)
tran 50n 106u
let vout = v(outp) - v(outn)
let ivdd = -i(Vvdd)
wrdata supply_waves.txt vout ivdd v(vdd_logic) v(valid)
.endc

.end
