vcm follower source resistance at DC
* ------------------------------------------------------------------------------
* vcm_source.sp    source resistance of the vcm follower
* ------------------------------------------------------------------------------

.include ../circuits/bias.sp

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------

Vdd    vdd    0 {vdd}
Vpwr   pwr    0 {vdd}
Vpwrb  pwr_b  0 0

* ------------------------------------------------------------------------------
* Bias block and its loads
* ------------------------------------------------------------------------------

* amplifier diode as in the amplifier (XMB), array reference sink to vdd
Xbias  vdd 0 pwr pwr_b vdd iamp vcm vcm bias
XMB    iamp iamp vdd vdd sg13_hv_pmos w=8u l=2u ng=1

* test current into vcm
Itest  0 vcm 0

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.control
save v(vcm)
dc itest -1u 1u 1u
let r_vcm_kohm = 1e-3*(v(vcm)[2] - v(vcm)[0])/2u
let vcm_v = v(vcm)[1]
echo "r_vcm_kohm = $&r_vcm_kohm"
echo "vcm_v = $&vcm_v"
.endc

.end
