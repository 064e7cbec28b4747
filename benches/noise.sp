channel noise estimate from .noise in the sampling and transfer states
* ------------------------------------------------------------------------------
* noise.sp    output noise of one read, estimated from .noise
* ------------------------------------------------------------------------------

* ngspice has no periodic noise analysis, so a read is estimated from two static
* states: sampling (which is also the hold state) and transfer A. The blocks are
* wired as in the channel, with the switch lines held at vdd or vss.

.include ../circuits/bias.sp
.include ../circuits/array.sp
.include ../circuits/npn_pair.sp
.include ../circuits/amplifier.sp
.include ../circuits/sc_network.sp

* supplies and reference
Vvdd     vdd      0 {vdd}
Vref_src vref_src 0 1.2 ac 1
Rref     vref_src vref 1k

* switch lines through 1 kOhm
Vhigh  high_src  0 {vdd}
Vlow   low_src   0 0
Vsamp  samp_src  0 {vdd}
Vsampb sampb_src 0 0
Vxa    xa_src    0 0
Vxab   xab_src   0 {vdd}
Rhigh  high_src  high   1k
Rlow   low_src   low    1k
Rsamp  samp_src  samp   1k
Rsampb sampb_src samp_b 1k
Rxa    xa_src    xa     1k
Rxab   xab_src   xa_b   1k

Xbias vdd 0 high low iarray iamp vcm bias

* unit 0 to q1, the rest to q2
Xarray vdd 0 high low iarray
+ high low low low low low low low low low low low low low low low low low
+ low high high high high high high high high high high high high high high high high high
+ q1 q2 array

Xnpn q1 q2 0 npn_pair

Xamp vdd 0 high low iamp vcm sump sumn outp outn low high low high amplifier

Xsc vdd 0 high low q1 q2 sump sumn outp outn vcm vref
+ samp samp_b xa xa_b low high low high high low high low sc_network

* The summing nodes have no DC path outside auto-zero, so 1 GOhm across each CF
* sets the operating point. It is noiseless and far below the crossover.
Rdcp sump outn 1G noisy=0
Rdcn sumn outp 1G noisy=0

XCLP outp 0 cap_cmim w=36.51u l=36.51u
XCLN outn 0 cap_cmim w=36.51u l=36.51u

.options itl1=500
.nodeset v(q1)=0.74 v(q2)=0.8 v(vcm)={vdd/2} v(sump)={vdd/2} v(sumn)={vdd/2} v(outp)={vdd/2} v(outn)={vdd/2}

.control
shell rm -f noise_states.txt

* sampling and hold state
op
let supply = v(vdd)
set supply_volts = $&supply
let dvbe = v(q2) - v(q1)
echo $&dvbe > noise_states.txt
noise v(xsc.cinp, q1) Vref_src dec 20 10k 10G
echo $&onoise_total >> noise_states.txt
noise v(outp, outn) Vref_src dec 20 10k 10G
echo $&onoise_total >> noise_states.txt

* transfer A state
alter Vsamp dc = 0
alter Vsampb dc = $supply_volts
alter Vxa dc = $supply_volts
alter Vxab dc = 0
noise v(outp, outn) Vref_src dec 20 10k 10G
echo $&onoise_total >> noise_states.txt
.endc

.end
