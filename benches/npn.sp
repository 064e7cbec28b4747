npn pair, dVbe over temperature at 17:1
* ------------------------------------------------------------------------------
* npn.sp    dVbe of the npn pair over temperature
* ------------------------------------------------------------------------------

.include ../circuits/npn_pair.sp

.param ilow  = 2u
.param ihigh = 34u

* each side at both currents, so every step is one device's own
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
print dvbe1 dvbe2
.endc

.end
