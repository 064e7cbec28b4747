array unit current against an 80 mV step of its output
* ------------------------------------------------------------------------------
* unit_current.sp    unit current change for an 80 mV output step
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

* unit_on=0 steers unit 0 to q2 as well, leaving q1 the leakage alone
.param unit_on=1
Vs0    s0     0 {unit_on*vdd}
Vs0b   s0_b   0 {(1-unit_on)*vdd}

* the 2 uA reference of the bias block
Iref   iarray 0 2u

* ------------------------------------------------------------------------------
* Array, unit 0 alone on q1
* ------------------------------------------------------------------------------

* q1 carries unit 0 and the leakage of the switches that are off towards it
Vq1    q1     0 0.65
Vq2    q2     0 0.72

Xdut   vdd 0 pwr pwr_b iarray gate gate
+ s0   low  low  low  low  low  low  low  low  low  low  low  low  low  low  low  low  low
+ s0_b high high high high high high high high high high high high high high high high high
+ q1 q2 array

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.control
save i(vq1)

* q1 from the low-state Vbe of the run's temperature (2 mV/K below 0.65 V at
* 27 C) to 80 mV above it, q2 at the high-state Vbe
let vbe_low = 0.65 - 0.002*($temp - 27)
let vbe_high = vbe_low + 0.075*($temp + 273.15)/300.15
let vbe_step = vbe_low + 0.08
set low = $&vbe_low
set step = $&vbe_step
set high = $&vbe_high

* The change is far below the default tolerances, so they are tightened
* here, after every reset.

* unit 0 on q1
alter vq2 dc = $high
option reltol=1e-7 abstol=1e-16 vntol=1e-10
dc vq1 $low $step 0.08
set unit_plot = $curplot
let side_change = (i(vq1)[0] - i(vq1)[1])/i(vq1)[0]

* all 18 units on q2, each leaking alike towards q1, so that the 17 of the
* first run leak 17/18 of this
alterparam unit_on=0
reset
alter vq2 dc = $high
option reltol=1e-7 abstol=1e-16 vntol=1e-10
dc vq1 $low $step 0.08
let i_leak = 17/18*i(vq1)
let i_unit = {$unit_plot}.i(vq1) - i_leak
let unit_change = (i_unit[0] - i_unit[1])/i_unit[0]
let i_unit_ua = 1e6*i_unit[0]
let i_leak_na = 1e9*i_leak[0]
let side_change = {$unit_plot}.side_change

echo "unit_change = $&unit_change"
echo "side_change = $&side_change"
echo "i_unit_ua = $&i_unit_ua"
echo "i_leak_na = $&i_leak_na"
.endc

.end
