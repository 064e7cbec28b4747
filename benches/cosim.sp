co-simulated sequencer alone: steering and code lines against the cycle table
* ------------------------------------------------------------------------------
* cosim.sp    line order through the d_cosim instance
* ------------------------------------------------------------------------------

.include ../circuits/sequencer_cosim.sp

.param code_first  = 45
.param code_second = 26

Vlogic vdd_logic 0 {vdd_logic}
Vclk   clk_src   0 PULSE(0 {vdd_logic} 50n 2n 2n 123n 250n)
Rclk   clk_src   clk 1k
Vrst   rst_src   0 PWL(0 0 300n 0 302n {vdd_logic})
Rrst   rst_src   rst_n 1k
Vhold  hold      0 0
Vok    supply_ok 0 {vdd_logic}

* two reads, cycle 0 at 1.55 and 33.55 us
Ven    en_src    0 PWL(0 0 1u 0 1.002u {vdd_logic} 32u {vdd_logic} 32.002u 0 33u 0 33.002u {vdd_logic})
Ren    en_src    enable 1k

* The first code is written before the first read, the second and ref_read in
* transfer 1 of it, so both belong to the second read alone.
Vwrite write_src 0 PWL(0 0 425n 0 427n {vdd_logic} 673n {vdd_logic} 675n 0
+ 19.925u 0 19.927u {vdd_logic} 20.173u {vdd_logic} 20.175u 0)
Rwrite write_src trim_write 1k
Vref   ref_read  0 PWL(0 0 19.925u 0 19.927u {vdd_logic})

* trim bits, first code to 19.9 us, then the second
Vtrim0 trim0 0 PWL(0 {vdd_logic*(floor(code_first/1)-2*floor(code_first/2))}
+ 19.9u {vdd_logic*(floor(code_first/1)-2*floor(code_first/2))}
+ 19.902u {vdd_logic*(floor(code_second/1)-2*floor(code_second/2))})
Vtrim1 trim1 0 PWL(0 {vdd_logic*(floor(code_first/2)-2*floor(code_first/4))}
+ 19.9u {vdd_logic*(floor(code_first/2)-2*floor(code_first/4))}
+ 19.902u {vdd_logic*(floor(code_second/2)-2*floor(code_second/4))})
Vtrim2 trim2 0 PWL(0 {vdd_logic*(floor(code_first/4)-2*floor(code_first/8))}
+ 19.9u {vdd_logic*(floor(code_first/4)-2*floor(code_first/8))}
+ 19.902u {vdd_logic*(floor(code_second/4)-2*floor(code_second/8))})
Vtrim3 trim3 0 PWL(0 {vdd_logic*(floor(code_first/8)-2*floor(code_first/16))}
+ 19.9u {vdd_logic*(floor(code_first/8)-2*floor(code_first/16))}
+ 19.902u {vdd_logic*(floor(code_second/8)-2*floor(code_second/16))})
Vtrim4 trim4 0 PWL(0 {vdd_logic*(floor(code_first/16)-2*floor(code_first/32))}
+ 19.9u {vdd_logic*(floor(code_first/16)-2*floor(code_first/32))}
+ 19.902u {vdd_logic*(floor(code_second/16)-2*floor(code_second/32))})
Vtrim5 trim5 0 PWL(0 {vdd_logic*(floor(code_first/32)-2*floor(code_first/64))}
+ 19.9u {vdd_logic*(floor(code_first/32)-2*floor(code_first/64))}
+ 19.902u {vdd_logic*(floor(code_second/32)-2*floor(code_second/64))})

Xseq vdd_logic 0 clk rst_n enable hold ref_read trim_write trim0 trim1 trim2 trim3 trim4 trim5
+ supply_ok pwr az int samp xa xb chop off
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17
+ code0 code1 code2 code3 code4 code5 valid sequencer_cosim

.csparam logic_half  = {vdd_logic/2}
.csparam code_first  = {code_first}
.csparam code_second = {code_second}

* comparisons are written gt, eq and ne, since '>' redirects in a control block
.control
save pwr az int samp xa xb chop off valid
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17
+ code0 code1 code2 code3 code4 code5
tran 100n 64u

* first read on pointer 0 at mid-phase times: sample 1 has s0 alone high,
* transfer 1 every line but s1, sample 2 every line but s3, transfer 2 s2
* alone; the reference read on pointer 4 keeps s4 alone throughout
let errors = 0
foreach unit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17
  meas tran level_a find v(s{$unit}) at=13.85u
  meas tran level_b find v(s{$unit}) at=20.1u
  meas tran level_c find v(s{$unit}) at=24.1u
  meas tran level_d find v(s{$unit}) at=28.1u
  let high_a = $unit eq 0
  let high_b = $unit ne 1
  let high_c = $unit ne 3
  let high_d = $unit eq 2
  let errors = errors + ((level_a gt $&logic_half) ne high_a) + ((level_b gt $&logic_half) ne high_b)
  let errors = errors + ((level_c gt $&logic_half) ne high_c) + ((level_d gt $&logic_half) ne high_d)
  meas tran level_a find v(s{$unit}) at=45.85u
  meas tran level_b find v(s{$unit}) at=52.1u
  meas tran level_c find v(s{$unit}) at=56.1u
  meas tran level_d find v(s{$unit}) at=60.1u
  let high = $unit eq 4
  let errors = errors + ((level_a gt $&logic_half) ne high) + ((level_b gt $&logic_half) ne high)
  let errors = errors + ((level_c gt $&logic_half) ne high) + ((level_d gt $&logic_half) ne high)
end

* code lines: the first code through the first read, past the second write,
* and the second code in the reference read
foreach bit 0 1 2 3 4 5
  let weight = 2^$bit
  let high_first = floor($&code_first/weight) - 2*floor($&code_first/(2*weight))
  let high_second = floor($&code_second/weight) - 2*floor($&code_second/(2*weight))
  meas tran level_a find v(code{$bit}) at=10u
  meas tran level_b find v(code{$bit}) at=31.9u
  meas tran level_c find v(code{$bit}) at=50u
  let errors = errors + ((level_a gt $&logic_half) ne high_first) + ((level_b gt $&logic_half) ne high_first)
  let errors = errors + ((level_c gt $&logic_half) ne high_second)
end

* control lines of the first read before it and in cycles 13, 49, 74, 90,
* 106 and 121, from pwr (the vector's top bit) down to valid
compose pwr_high   values 0 1 1 1 1 1 1
compose az_high    values 0 1 0 0 0 0 0
compose int_high   values 0 0 1 1 1 1 1
compose samp_high  values 0 1 1 0 1 0 1
compose xa_high    values 0 0 0 1 0 0 0
compose xb_high    values 0 0 0 0 0 1 0
compose chop_high  values 0 0 0 0 1 1 0
compose off_high   values 0 1 1 0 0 1 1
compose valid_high values 0 0 0 0 0 0 1
foreach line pwr az int samp xa xb chop off valid
  let index = 0
  foreach at 0.9u 4.95u 13.85u 20.1u 24.1u 28.1u 31.9u
    meas tran level find v({$line}) at=$at
    let errors = errors + ((level gt $&logic_half) ne {$line}_high[index])
    let index = index + 1
  end
end

* pwr low between the reads and high through the reference read, in which
* off stays low from transfer 1 on and valid rises
meas tran level_a find v(pwr) at=32.9u
meas tran level_b find v(pwr) at=45.85u
meas tran level_c find v(pwr) at=60.1u
let errors = errors + (level_a gt $&logic_half) + (level_b lt $&logic_half) + (level_c lt $&logic_half)
meas tran level_a find v(off) at=60.1u
meas tran level_b find v(off) at=63.9u
meas tran level_c find v(valid) at=63.9u
let errors = errors + (level_a gt $&logic_half) + (level_b gt $&logic_half) + (level_c lt $&logic_half)

echo "cosim_order_errors = $&errors"
.endc

.end
