amplifier DC gain and supply current, outputs at vcm plus or minus 0.4 V
* ------------------------------------------------------------------------------
* amplifier_gain.sp    amplifier open-loop DC gain and current
* ------------------------------------------------------------------------------

.include ../circuits/bias.sp
.include ../circuits/amplifier.sp

* ideal_iamp=1 feeds iamp from an ideal 10 uA sink in place of the bias block
.param ideal_iamp=0

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------

* the amplifier on a supply of its own, so its current includes the iamp diode
Vbias  vdd_bias 0 {vdd}
Vamp   vdd_amp  0 {vdd}

* powered up, auto-zero open, chopper state A
Vpwr   pwr      0 {vdd}
Vpwrb  pwr_b    0 0
Vaz    az       0 0
Vazb   az_b     0 {vdd}
Vchop  chop     0 0
Vchopb chop_b   0 {vdd}

* ------------------------------------------------------------------------------
* Bias and amplifier
* ------------------------------------------------------------------------------

Xbias  vdd_bias 0 pwr pwr_b vdd_bias iamp_sink vcm vcm bias
Xamp   vdd_amp 0 pwr pwr_b iamp vcm sump sumn outp outn outp outn az az_b chop chop_b amplifier

* iamp from the bias block, or cut off from it and fed the design's 10 uA
Viamp  iamp  iamp_link 0
Rlink  iamp_link iamp_sink {ideal_iamp ? 1e15 : 1m}
Iideal iamp  0 {ideal_iamp*10u}

* ------------------------------------------------------------------------------
* Feedback
* ------------------------------------------------------------------------------

* Each output returns to the opposite-side input through a 0.4 V source, so
* that outp settles at vcm + 0.4 V and outn at vcm - 0.4 V with both inputs
* near vcm. The loop stays closed in the AC run, and the gain is read as the
* output over the input across the amplifier's own pins, which is its open-loop
* gain as long as nothing else loads the outputs. The circuit is symmetric, so
* the other polarity gives the same gain.
Vsetp  outp  sumn  dc 0.4 ac 0.5
Vsetn  sump  outn  dc 0.4 ac 0.5

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.control
save v(outp) v(outn) v(sump) v(sumn) v(vcm) i(vamp) i(viamp)

* Figures go into variables, because each analysis opens a new plot. At
* slow_cold the DC solution fails and ngspice falls back on a transient
* operating point, so outp_v and outn_v are printed to show where it landed.

* iamp from the bias block
op
let current = -1e6*i(vamp)
let reference = 1e6*i(viamp)
let high = v(outp) - v(vcm)
let low = v(outn) - v(vcm)
set i_amp_ua = $&current
set i_iamp_ua = $&reference
set outp_v = $&high
set outn_v = $&low
ac lin 1 0.1 0.1
let gain = db(mag((v(outp) - v(outn))/(v(sump) - v(sumn))))
set gain_db = $&gain

* iamp at the design's 10 uA
alterparam ideal_iamp=1
reset
op
let current = -1e6*i(vamp)
set i_amp_ideal_ua = $&current
ac lin 1 0.1 0.1
let gain = db(mag((v(outp) - v(outn))/(v(sump) - v(sumn))))
set gain_ideal_db = $&gain

echo "gain_db = $gain_db"
echo "gain_ideal_db = $gain_ideal_db"
echo "i_amp_ua = $i_amp_ua"
echo "i_amp_ideal_ua = $i_amp_ideal_ua"
echo "i_iamp_ua = $i_iamp_ua"
echo "outp_v = $outp_v"
echo "outn_v = $outn_v"
.endc

.end
