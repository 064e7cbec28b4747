npn pair block, effective emission coefficient at 17:1
* ------------------------------------------------------------------------------
* npn_pair_block.sp    dVbe of the drawn pair at the corner
* ------------------------------------------------------------------------------

.include ../circuits/npn_pair.sp

.param ilow  = 2u
.param ihigh = 34u

* each side at both currents, as in the npn bench
Xlow  q1l q2h 0 npn_pair
Xhigh q1h q2l 0 npn_pair
I1L   0 q1l {ilow}
I2H   0 q2h {ihigh}
I1H   0 q1h {ihigh}
I2L   0 q2l {ilow}

* corner temperature in kelvin
BKELVIN kelvin 0 V = temper + 273.15

.control
op
let dvbe   = (v(q1h) - v(q1l) + v(q2h) - v(q2l)) / 2
let n_eff  = dvbe / (8.617333262e-5 * v(kelvin) * ln(17))
print n_eff
.endc

.end
