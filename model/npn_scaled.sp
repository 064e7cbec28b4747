npn pair, dVbe over temperature at 17:1 from a quarter more current
* ------------------------------------------------------------------------------
* npn_scaled.sp    dVbe of the npn pair at scaled currents
* ------------------------------------------------------------------------------

.include ../circuits/npn_pair.sp

* the npn bench's currents times 1.25, for the series resistance
.param ilow  = 2.5u
.param ihigh = 42.5u

Xlow  q1l q2h 0 npn_pair
Xhigh q1h q2l 0 npn_pair
I1L 0 q1l {ilow}
I2H 0 q2h {ihigh}
I1H 0 q1h {ihigh}
I2L 0 q2l {ilow}

.control
dc temp -40 85 1
let dvbe1 = v(q1h) - v(q1l)
let dvbe2 = v(q2h) - v(q2l)
wrdata npn_sweep.txt dvbe1 dvbe2 v(q1l) v(q1h)
.endc

.end
