co-simulated sequencer alone: steering lines against the cycle table
* ------------------------------------------------------------------------------
* cosim.sp    steering order through the d_cosim instance
* ------------------------------------------------------------------------------

.include ../circuits/sequencer_cosim.sp

Vlogic vdd_logic 0 {vdd_logic}
Vclk   clk_src   0 PULSE(0 {vdd_logic} 50n 2n 2n 123n 250n)
Rclk   clk_src   clk 1k
Vrst   rst_src   0 PWL(0 0 300n 0 302n {vdd_logic})
Rrst   rst_src   rst_n 1k
Ven    en_src    0 PWL(0 0 1u 0 1.002u {vdd_logic})
Ren    en_src    enable 1k
Vhold  hold      0 0
Vok    supply_ok 0 {vdd_logic}

Xseq vdd_logic 0 clk rst_n enable hold supply_ok pwr az int samp xa xb chop off
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 valid sequencer_cosim

.csparam logic_half = {vdd_logic/2}

* comparisons are written gt, eq and ne, since '>' redirects in a control block
.control
save s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17
tran 10n 30u

* mid-phase times of the first read (pointer 0): sample 1 has s0 alone high,
* transfer 1 every line but s1, sample 2 every line but s3, transfer 2 s2 alone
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
end
echo "cosim_order_errors = $&errors"
.endc

.end
