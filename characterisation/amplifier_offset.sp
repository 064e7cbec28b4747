amplifier offset stored in auto-zero, both chopper states
* ------------------------------------------------------------------------------
* amplifier_offset.sp    auto-zero offset in chopper states A and B
* ------------------------------------------------------------------------------

.include ../circuits/bias.sp
.include ../circuits/amplifier.sp

.param chop_on=0

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------

Vdd    vdd    0 {vdd}
Vpwr   pwr    0 {vdd}
Vpwrb  pwr_b  0 0
Vaz    az     0 {vdd}
Vazb   az_b   0 0
Vchop  chop   0 {chop_on*vdd}
Vchopb chop_b 0 {(1-chop_on)*vdd}

* ------------------------------------------------------------------------------
* Bias and amplifier in auto-zero
* ------------------------------------------------------------------------------

* The auto-zero switches close the unity loop, so the summing nodes carry the
* input-referred offset that CF would store.
Xbias  vdd 0 pwr pwr_b vdd iamp vcm vcm bias
Xamp   vdd 0 pwr pwr_b iamp vcm sump sumn outp outn outp outn az az_b chop chop_b amplifier

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

* One instance serves both states, so they share the sample's mismatch.
.control
save v(sump) v(sumn)

op
let offset = 1e3*(v(sump) - v(sumn))
set offset_a_mv = $&offset

alterparam chop_on=1
reset
op
let offset = 1e3*(v(sump) - v(sumn))
set offset_b_mv = $&offset

let sum = 1e3*($offset_a_mv + $offset_b_mv)
echo "offset_a_mv = $offset_a_mv"
echo "offset_b_mv = $offset_b_mv"
echo "offset_sum_uv = $&sum"
.endc

.end
