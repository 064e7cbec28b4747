Amplifier block, open-loop DC gain with outputs at vcm and ideal bias
* ------------------------------------------------------------------------------
* amplifier_block.sp    open-loop gain of the drawn amplifier
* ------------------------------------------------------------------------------

.include ../circuits/amplifier.sp

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------

Vdd    vdd    0 {vdd}
Vvcm   vcm    0 {vdd/2}
Iamp   iamp   0 10u

* powered up, auto-zero open, chopper state A
Vpwr   pwr    0 {vdd}
Vpwrb  pwr_b  0 0
Vaz    az     0 0
Vazb   az_b   0 {vdd}
Vchop  chop   0 0
Vchopb chop_b 0 {vdd}

* ------------------------------------------------------------------------------
* Amplifier
* ------------------------------------------------------------------------------

* drivep and driven join outp and outn here, as the level above joins them
Xdut   vdd 0 pwr pwr_b iamp vcm sump sumn outp outn outp outn az az_b chop chop_b amplifier

* Each output returns to the opposite-side input, so both settle at vcm. The
* loop stays closed in the AC run and the gain is read across the amplifier's
* own pins.
Vsetp  outp   sumn dc 0 ac 0.5
Vsetn  sump   outn dc 0 ac 0.5

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

* At slow_cold the operating point is found only by ngspice's transient
* fallback, as in the characterisation bench. The outputs still settle within
* 12 mV of vcm at every corner.
.control
op
let current = -1e6*i(vdd)
set i_amp_ua = $&current
ac lin 1 0.1 0.1
let gain = db(mag((v(outp) - v(outn))/(v(sump) - v(sumn))))
set gain_db = $&gain
echo "gain_db = $gain_db"
echo "i_amp_ua = $i_amp_ua"
.endc

.end
