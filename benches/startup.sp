Start-up of bias and array from zero current
* ------------------------------------------------------------------------------
* startup.sp    bias and array start-up from zero current
* ------------------------------------------------------------------------------

.include ../circuits/bias.sp
.include ../circuits/array.sp
.include ../circuits/npn_pair.sp

* ------------------------------------------------------------------------------
* Fast supply ramp, then pwr toggled twice
* ------------------------------------------------------------------------------

* supply ramps over 1 us with pwr high, pwr then off for 10 us and for 1 us
VSUPF  supf   0 pwl(0 0 1u 0 2u {vdd})
VPWRF  pwrf   0 pwl(0 0 1u 0 2u {vdd} 40u {vdd} 40.02u 0 50u 0 50.02u {vdd} 90u {vdd} 90.02u 0 91u 0 91.02u {vdd})
VPWRBF pwrbf  0 pwl(0 0 40u 0 40.02u {vdd} 50u {vdd} 50.02u 0 90u 0 90.02u {vdd} 91u {vdd} 91.02u 0)
RPWRF  pwrf   pwr_f   1k
RPWRBF pwrbf  pwr_bf  1k

VBIASF supf   vdd_bf  0
VARRF  supf   vdd_af  0

* nine units to each npn
RHIF   supf   hi_f    1k
RLOF   0      lo_f    1k

XBIASF vdd_bf 0 pwr_f pwr_bf iarray_f iamp_f vcm_f vcm_f bias
XARRF  vdd_af 0 pwr_f pwr_bf iarray_f gate_f gate_f
+ hi_f hi_f hi_f hi_f hi_f hi_f hi_f hi_f hi_f lo_f lo_f lo_f lo_f lo_f lo_f lo_f lo_f lo_f
+ lo_f lo_f lo_f lo_f lo_f lo_f lo_f lo_f lo_f hi_f hi_f hi_f hi_f hi_f hi_f hi_f hi_f hi_f
+ q1_f q2_f array
XNPNF  n1_f n2_f 0 npn_pair

* side currents, read outside the array so that they survive extraction
VQ1F   q1_f   n1_f  0
VQ2F   q2_f   n2_f  0

* amplifier diode and vcm plates
XAMPF  iamp_f iamp_f supf supf sg13_hv_pmos w=20u l=2u ng=2
XCVF   vcm_f  0 cap_cmim w=170u l=170u

* ------------------------------------------------------------------------------
* Slow supply ramp
* ------------------------------------------------------------------------------

VSUPS  sups   0 pwl(0 0 1u 0 101u {vdd})
VPWRS  pwrs   0 pwl(0 0 1u 0 101u {vdd})
VPWRBS pwrbs  0 0
RPWRS  pwrs   pwr_s   1k
RPWRBS pwrbs  pwr_bs  1k

RHIS   sups   hi_s    1k
RLOS   0      lo_s    1k

XBIASS sups 0 pwr_s pwr_bs iarray_s iamp_s vcm_s vcm_s bias
XARRS  sups 0 pwr_s pwr_bs iarray_s gate_s gate_s
+ hi_s hi_s hi_s hi_s hi_s hi_s hi_s hi_s hi_s lo_s lo_s lo_s lo_s lo_s lo_s lo_s lo_s lo_s
+ lo_s lo_s lo_s lo_s lo_s lo_s lo_s lo_s lo_s hi_s hi_s hi_s hi_s hi_s hi_s hi_s hi_s hi_s
+ q1_s q2_s array
XNPNS  n1_s n2_s 0 npn_pair

VQ1S   q1_s   n1_s  0
VQ2S   q2_s   n2_s  0

XAMPS  iamp_s iamp_s sups sups sg13_hv_pmos w=20u l=2u ng=2
XCVS   vcm_s  0 cap_cmim w=170u l=170u

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.control
save v(pwrf) v(pwrs) v(vcm_f) v(vcm_s) i(vbiasf) i(varrf)
+ @n.xbiasf.xm1.nsg13_hv_nmos[ids] @n.xbiass.xm1.nsg13_hv_nmos[ids]
+ i(vq1f) i(vq2f) i(vq1s) i(vq2s)
tran 20n 130u 0 20n

* block currents, active and in power-down
meas tran i_bias_a      avg i(vbiasf) from=35u to=39.9u
meas tran i_array_a     avg i(varrf)  from=35u to=39.9u
meas tran i_bias_off_a  avg i(vbiasf) from=45u to=49.9u
meas tran i_array_off_a avg i(varrf)  from=45u to=49.9u
meas tran i_side_a      avg i(vq1f)   from=35u to=39.9u

* waveforms for startup.py
wrdata startup_fast.txt v(pwrf) @n.xbiasf.xm1.nsg13_hv_nmos[ids] v(vcm_f) i(vq1f) i(vq2f)
wrdata startup_slow.txt v(pwrs) @n.xbiass.xm1.nsg13_hv_nmos[ids] v(vcm_s) i(vq1s) i(vq2s)
.endc

.end
