integrator settling of a 0.4 V output step in transfer
* ------------------------------------------------------------------------------
* integrator_settling.sp    integrator settling of a 0.4 V step
* ------------------------------------------------------------------------------

.include ../circuits/bias.sp
.include ../circuits/amplifier.sp
.include ../circuits/sc_network.sp

* npn node levels, written by the control block for the run's temperature
.param vbe_low=0.65 vbe_high=0.72

* ideal_iamp=1 feeds iamp from an ideal 10 uA sink in place of the bias block
.param ideal_iamp=0

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------

Vdd    vdd     0 {vdd}
Vref   vref_in 0 1.2
Rref   vref_in vref 1k

* ------------------------------------------------------------------------------
* Control lines
* ------------------------------------------------------------------------------

* Auto-zero until 2 us, then one 250 ns cycle between each change as in a read:
* az falls, int rises, samp falls, xa rises, and the npn nodes step at 3 us.
* Chopper state A and fixed reference plates throughout. 2 ns edges, 1 kOhm.
Vhigh  high_in   0 {vdd}
Vlow   low_in    0 0
Vaz    az_in     0 PWL(0 {vdd} 2u {vdd} 2.002u 0)
Vazb   az_b_in   0 PWL(0 0 2u 0 2.002u {vdd})
Vint   int_in    0 PWL(0 0 2.25u 0 2.252u {vdd})
Vintb  int_b_in  0 PWL(0 {vdd} 2.25u {vdd} 2.252u 0)
Vsamp  samp_in   0 PWL(0 {vdd} 2.5u {vdd} 2.502u 0)
Vsampb samp_b_in 0 PWL(0 0 2.5u 0 2.502u {vdd})
Vxa    xa_in     0 PWL(0 0 2.75u 0 2.752u {vdd})
Vxab   xa_b_in   0 PWL(0 {vdd} 2.75u {vdd} 2.752u 0)

Rpwr   high_in   pwr    1k
Rpwrb  low_in    pwr_b  1k
Raz    az_in     az     1k
Razb   az_b_in   az_b   1k
Rint   int_in    int    1k
Rintb  int_b_in  int_b  1k
Rsamp  samp_in   samp   1k
Rsampb samp_b_in samp_b 1k
Rxa    xa_in     xa     1k
Rxab   xa_b_in   xa_b   1k
Rxb    low_in    xb     1k
Rxbb   high_in   xb_b   1k
Rchop  low_in    chop   1k
Rchopb high_in   chop_b 1k
Roff   high_in   off    1k
Roffb  low_in    off_b  1k

* ------------------------------------------------------------------------------
* npn nodes
* ------------------------------------------------------------------------------

* 40 mV each way, 80 mV across CIN/CF = 5, so 0.4 V at the output
Vq1    q1 0 PWL(0 {vbe_low}  3u {vbe_low}  3.002u {vbe_low + 0.04})
Vq2    q2 0 PWL(0 {vbe_high} 3u {vbe_high} 3.002u {vbe_high - 0.04})

* ------------------------------------------------------------------------------
* Channel blocks and loads
* ------------------------------------------------------------------------------

Xbias  vdd 0 pwr pwr_b vdd iamp_sink vcm vcm bias
Rlink  iamp iamp_sink {ideal_iamp ? 1e15 : 1m}
Iideal iamp 0 {ideal_iamp*10u}
Xamp   vdd 0 pwr pwr_b iamp vcm sump sumn outp outn outp outn az az_b chop chop_b amplifier
Xnet   vdd 0 pwr pwr_b q1 q2 sump sumn outp outn vcm vref
+ samp samp_b xa xa_b xb xb_b az az_b int int_b off off_b sc_network

* ADC sampling load, 2 pF a side
XLOADP outp 0 cap_cmim w=36.51u l=36.51u
XLOADN outn 0 cap_cmim w=36.51u l=36.51u

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

* The error is the distance from the output at the end of the 4 us phase,
* as a share of the step. meas rounds to 0.1 uV, so it reads that distance
* in uV and not the output itself. At reltol 1e-4 an error below about 5e-8
* is numerical noise; tighter tolerances take 40 times as long.
.control
save v(outp) v(outn)

let low = 0.65 - 0.002*($temp - 27)
let high = low + 0.075*($temp + 273.15)/300.15
set low = $&low
set high = $&high

foreach ideal 0 1
  alterparam vbe_low = $low
  alterparam vbe_high = $high
  alterparam ideal_iamp = $ideal
  reset
  tran 1n 7u 0 5n
  let vout = v(outp) - v(outn)
  let distance = 1e6*(vout - vout[length(vout) - 1])
  meas tran start find distance at=3u
  meas tran left_2us find distance at=5u
  meas tran left_3us find distance at=6u
  let step_v = -1e-6*start
  let error_2us = abs(left_2us/start)
  let error_3us = abs(left_3us/start)
  if $ideal eq 0
    echo "error_2us = $&error_2us"
    echo "error_3us = $&error_3us"
    echo "step_v = $&step_v"
  else
    echo "error_2us_ideal = $&error_2us"
    echo "error_3us_ideal = $&error_3us"
  end
end
.endc

.end
