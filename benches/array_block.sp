Current array alone: side currents at the npn voltages
* ------------------------------------------------------------------------------
* array_block.sp    side currents of the current array
* ------------------------------------------------------------------------------

.include ../circuits/array.sp

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------

Vdd    vdd    0 {vdd}
Vpwr   pwr    0 {vdd}
Vpwrb  pwr_b  0 0
Vhigh  high   0 {vdd}
Vlow   low    0 0

* ------------------------------------------------------------------------------
* Reference sink
* ------------------------------------------------------------------------------

* the bias block's output device, mirrored from an ideal 2 uA
Iset   vdd    nset  2u
XSET   nset   nset  0    0 sg13_hv_nmos w=2u l=4u ng=1
XSINK  isink  nset  0    0 sg13_hv_nmos w=2u l=4u ng=1
Vref   iarray isink 0

* ------------------------------------------------------------------------------
* Array, nine units to each side
* ------------------------------------------------------------------------------

* the two sides at the ends of the npn voltage range
Vq1    q1     0 0.65
Vq2    q2     0 0.85

Xdut   vdd 0 pwr pwr_b iarray gate gate
+ high high high high high high high high high low  low  low  low  low  low  low  low  low
+ low  low  low  low  low  low  low  low  low  high high high high high high high high high
+ q1 q2 array

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.control
op

* side error against nine times the reference, the larger of two
let i_ref  = i(Vref)
let i_q1   = i(Vq1)
let i_q2   = i(Vq2)
let err_q1 = abs(i_q1/(9*i_ref) - 1)
let err_q2 = abs(i_q2/(9*i_ref) - 1)
let side_error_pct = 50*(err_q1 + err_q2 + abs(err_q1 - err_q2))
let i_unit_ua      = 1e6*(i_q1 + i_q2)/18

print side_error_pct i_unit_ua
.endc

.end
