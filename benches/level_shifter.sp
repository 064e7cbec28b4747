level_shifter bench: delay, edges and leakage into 5 pF
* ------------------------------------------------------------------------------
* level_shifter.sp    delay, edges and leakage of one shifter
* ------------------------------------------------------------------------------

.include ../circuits/level_shifter.sp

* supplies
Vdd    vdd    0 {vdd}
Vlogic logic  0 {vdd_logic}
Vbuf   bufvdd 0 {vdd_logic}

* input through 1 kOhm and the kit's buffer
Vstim  stim   0 pulse(0 {vdd_logic} 4u 2n 2n 4u 8u)
Rstim  stim   stim_r 1k
Xbuf   in stim_r bufvdd 0 sg13g2_buf_2

Xdut   vdd 0 logic in out out_b vdd 0 level_shifter

* output loads
Xload  out   0 cparasitic c=5p
Xloadb out_b 0 cparasitic c=5p

.save v(in) v(out) v(out_b) i(Vdd) i(Vlogic)

* thresholds for the control block
.csparam logic_half    = {vdd_logic/2}
.csparam vdd_half      = {vdd/2}
.csparam vdd_low_edge  = {0.1*vdd}
.csparam vdd_high_edge = {0.9*vdd}

.control
tran 0.2n 9u

* delays from the shifter input
meas tran t_rise       trig v(in) val=$&logic_half rise=1 targ v(out)   val=$&vdd_half rise=1
meas tran t_fall       trig v(in) val=$&logic_half fall=1 targ v(out)   val=$&vdd_half fall=1
meas tran t_rise_b     trig v(in) val=$&logic_half fall=1 targ v(out_b) val=$&vdd_half rise=1
meas tran t_fall_b     trig v(in) val=$&logic_half rise=1 targ v(out_b) val=$&vdd_half fall=1

* 10 to 90 % edges
meas tran e_rise       trig v(out)   val=$&vdd_low_edge rise=1 targ v(out)   val=$&vdd_high_edge rise=1
meas tran e_fall       trig v(out)   val=$&vdd_high_edge fall=1 targ v(out)   val=$&vdd_low_edge fall=1
meas tran e_rise_b     trig v(out_b) val=$&vdd_low_edge rise=1 targ v(out_b) val=$&vdd_high_edge rise=1
meas tran e_fall_b     trig v(out_b) val=$&vdd_high_edge fall=1 targ v(out_b) val=$&vdd_low_edge fall=1

* static currents, input low then high
meas tran i_low     avg i(Vdd)    from=2.5u to=3.5u
meas tran i_high    avg i(Vdd)    from=6.5u to=7.5u
meas tran logic_low  avg i(Vlogic) from=2.5u to=3.5u
meas tran logic_high avg i(Vlogic) from=6.5u to=7.5u

* larger of two, as ngspice's max() takes one vector
let t_out    = (t_rise + t_fall + abs(t_rise - t_fall))/2
let t_out_b  = (t_rise_b + t_fall_b + abs(t_rise_b - t_fall_b))/2
let e_out    = (e_rise + e_fall + abs(e_rise - e_fall))/2
let e_out_b  = (e_rise_b + e_fall_b + abs(e_rise_b - e_fall_b))/2
let i_vdd    = (abs(i_low) + abs(i_high) + abs(abs(i_low) - abs(i_high)))/2
let i_logic  = (abs(logic_low) + abs(logic_high) + abs(abs(logic_low) - abs(logic_high)))/2

let delay_max_ns  = 1e9*(t_out + t_out_b + abs(t_out - t_out_b))/2
let edge_max_ns   = 1e9*(e_out + e_out_b + abs(e_out - e_out_b))/2
let leak_vdd_na   = 1e9*i_vdd
let leak_logic_na = 1e9*i_logic
let leak_total_na = leak_vdd_na + leak_logic_na

echo "delay_max_ns = $&delay_max_ns"
echo "edge_max_ns = $&edge_max_ns"
echo "leak_vdd_na = $&leak_vdd_na"
echo "leak_logic_na = $&leak_logic_na"
echo "leak_total_na = $&leak_total_na"
.endc

.end
