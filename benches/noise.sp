channel noise estimate from .noise in the sampling and transfer states
* ------------------------------------------------------------------------------
* noise.sp    output noise of one read, estimated from .noise
* ------------------------------------------------------------------------------

* ngspice has no periodic noise analysis, so the read is estimated from two
* static states: the sampling state (also the hold state) and transfer A.

.include ../circuits/tempsense_core.sp

* supplies and reference
Vvdd   vdd       0 {vdd}
Vlogic vdd_logic 0 {vdd_logic}
Vref_src vref_src 0 1.2
Rref     vref_src vref 1k

* control lines held through 1 kOhm; unit 0 low on q1
Vpwr  pwr_src  0 {vdd_logic}
Vaz   az_src   0 0
Vint  int_src  0 {vdd_logic}
Vsamp samp_src 0 {vdd_logic}
Vxa   xa_src   0 0
Vxb   xb_src   0 0
Vchop chop_src 0 0
Voff  off_src  0 {vdd_logic}
Vs0   s0_src   0 {vdd_logic}
Vlow  low_src  0 0
Rpwr  pwr_src  pwr  1k
Raz   az_src   az   1k
Rint  int_src  int  1k
Rsamp samp_src samp 1k
Rxa   xa_src   xa   1k
Rxb   xb_src   xb   1k
Rchop chop_src chop 1k
Roff  off_src  off  1k
Rs0   s0_src   s0   1k
Rlow  low_src  slow 1k

Xcore vdd 0 vdd_logic vref outp outn pwr az int samp xa xb chop off
+ s0 slow slow slow slow slow slow slow slow slow slow slow slow slow slow slow slow slow tempsense_core

XCLP outp 0 cap_cmim w=36.51u l=36.51u
XCLN outn 0 cap_cmim w=36.51u l=36.51u

.control
shell rm -f noise_states.txt

* sampling and hold state
op
let dvbe = v(xcore.q2) - v(xcore.q1)
noise v(xcore.xsc.cinp, xcore.q1) Vref_src dec 20 10k 10G
let sample_rms = onoise_total
setplot op1
noise v(outp, outn) Vref_src dec 20 10k 10G
let hold_rms = onoise_total
echo $&op1.dvbe $&noise1.sample_rms $&noise2.hold_rms > noise_states.txt

* transfer A state
setplot op1
let high = v(vdd_logic)
alter Vsamp dc = 0
alter Vxa dc = $&high
op
noise v(outp, outn) Vref_src dec 20 10k 10G
let transfer_rms = onoise_total
echo $&transfer_rms >> noise_states.txt
.endc

.end
