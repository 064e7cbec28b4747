* ------------------------------------------------------------------------------
* loop.inc    amplifier, bias, array and network with loop probes
* ------------------------------------------------------------------------------

.include ../circuits/bias.sp
.include ../circuits/array.sp
.include ../circuits/amplifier.sp
.include ../circuits/sc_network.sp
.include ../circuits/npn_pair.sp

* ------------------------------------------------------------------------------
* Configuration
* ------------------------------------------------------------------------------

* config 1 is auto-zero, 2 transfer A, 3 hold, all in chopper state A
* The array is steered as in the read: unit 0 low on q1 in auto-zero and hold,
* q1 high and unit 1 low on q2 in transfer A.
.param config=1
.param az_on={config==1} int_on={config>1} samp_on={config!=2} xa_on={config==2}
.param xb_on=0 chop_on=0 off_on={config!=2} reversed={config==2}

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------

VDD    vdd      0      {vdd}
VSS    vss      0      0
VREF   vref_in  0      1.2
RREF   vref_in  vref   1k

* ------------------------------------------------------------------------------
* Control lines at DC
* ------------------------------------------------------------------------------

VPWR   pwr_in    0  {vdd}
VPWRB  pwr_b_in  0  0
VAZ    az_in     0  {az_on*vdd}
VAZB   az_b_in   0  {(1-az_on)*vdd}
VINT   int_in    0  {int_on*vdd}
VINTB  int_b_in  0  {(1-int_on)*vdd}
VSAMP  samp_in   0  {samp_on*vdd}
VSAMPB samp_b_in 0  {(1-samp_on)*vdd}
VXA    xa_in     0  {xa_on*vdd}
VXAB   xa_b_in   0  {(1-xa_on)*vdd}
VXB    xb_in     0  {xb_on*vdd}
VXBB   xb_b_in   0  {(1-xb_on)*vdd}
VCHOP  chop_in   0  {chop_on*vdd}
VCHOPB chop_b_in 0  {(1-chop_on)*vdd}
VOFF   off_in    0  {off_on*vdd}
VOFFB  off_b_in  0  {(1-off_on)*vdd}
VHIGH  high_in   0  {vdd}
VLOW   low_in    0  0
VREST  rest_in   0  {reversed*vdd}
VRESTB rest_b_in 0  {(1-reversed)*vdd}

RPWR   pwr_in    pwr    1k
RPWRB  pwr_b_in  pwr_b  1k
RAZ    az_in     az     1k
RAZB   az_b_in   az_b   1k
RINT   int_in    int    1k
RINTB  int_b_in  int_b  1k
RSAMP  samp_in   samp   1k
RSAMPB samp_b_in samp_b 1k
RXA    xa_in     xa     1k
RXAB   xa_b_in   xa_b   1k
RXB    xb_in     xb     1k
RXBB   xb_b_in   xb_b   1k
RCHOP  chop_in   chop   1k
RCHOPB chop_b_in chop_b 1k
ROFF   off_in    off    1k
ROFFB  off_b_in  off_b  1k
RHIGH  high_in   high   1k
RLOW   low_in    low    1k
RREST  rest_in   rest   1k
RRESTB rest_b_in rest_b 1k

* ------------------------------------------------------------------------------
* Bias, array and npn pair
* ------------------------------------------------------------------------------

* vcm follower opened at its sense port
XBIAS  vdd vss pwr pwr_b iarray iamp vcm vcm_sense bias
VPRF   vcm_sense vcm dc 0 ac 0
IPRF   0  vcm_sense  dc 0 ac 0

* gate-line buffer opened at its sense port
VPRG   gate_sense gate dc 0 ac 0
IPRG   0  gate_sense   dc 0 ac 0

XARRAY vdd vss pwr pwr_b iarray gate gate_sense
+ high low rest rest rest rest rest rest rest rest rest rest rest rest rest rest rest rest
+ low high rest_b rest_b rest_b rest_b rest_b rest_b rest_b rest_b rest_b rest_b rest_b rest_b rest_b rest_b rest_b rest_b
+ q1 q2 array

* ------------------------------------------------------------------------------
* Amplifier with probes
* ------------------------------------------------------------------------------

* One probe in each output sits between the output devices' pins and every net
* that they drive. Each probe then cuts both the differential loop and the
* common-mode feedback loop, and leaves the Miller loops inside the amplifier.

XAMP   vdd vss pwr pwr_b iamp vcm sump sumn drivep driven outp outn az az_b chop chop_b amplifier

VPRP   outp  drivep  dc 0 ac 0
VPRN   outn  driven  dc 0 ac 0
IPRP   0     outp    dc 0 ac 0
IPRN   0     outn    dc 0 ac 0

* ------------------------------------------------------------------------------
* Network and loads
* ------------------------------------------------------------------------------

XNET   vdd vss pwr pwr_b q1 q2 sump sumn outp outn vcm vref samp samp_b xa xa_b xb xb_b az az_b int int_b off off_b sc_network
XNPN   q1 q2 vss npn_pair

* 100 MOhm from vdd keeps a current in each npn side before the array starts,
* about 1.5 % of the 2 uA low state. Without it the npn13G2's self-heating node
* stalls in the cold, and the transient operating point fails at slow_cold.
RQ1    vdd   q1    100meg noisy=0
RQ2    vdd   q2    100meg noisy=0
XLOADP outp vss cap_cmim w=36.5u l=36.5u
XLOADN outn vss cap_cmim w=36.5u l=36.5u

* DC path for the summing nodes
* Outside auto-zero the summing nodes are held by charge alone, which an AC
* operating point cannot solve. 1 GOhm across each CF sets them to the output
* level and is 25 times below the CF admittance at 1 kHz.
RDCP   outp  sumn  1g noisy=0
RDCN   outn  sump  1g noisy=0

* Starting points at mid-supply for the outputs and summing nodes, near the tt
* values for the bias, and at the Vbe of the run's temperature for the npn
* nodes, which the control block writes into vbe_low and vbe_high.
.param vbe_low=0.65 vbe_high=0.72
.nodeset v(q1)={reversed ? vbe_high : vbe_low} v(q2)={reversed ? vbe_low : vbe_high}
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(drivep)={vdd/2} v(driven)={vdd/2}
.nodeset v(sump)={vdd/2} v(sumn)={vdd/2}
.nodeset v(vcm)={vdd/2} v(vcm_sense)={vdd/2} v(iamp)={vdd-0.92} v(iarray)={vdd-1.75}
.nodeset v(gate)={vdd-1.23} v(gate_sense)={vdd-1.23}
.nodeset v(xbias.vp)={vdd-1.28} v(xbias.vn)=0.89 v(xbias.nr)=0.13 v(xbias.kick)=0
.nodeset v(xbias.tap)={vdd/2} v(xbias.fd)={vdd-1.19} v(xbias.ftail)=0.69

* The amplifier's inner nodes start near tt too. Without them the noise bench's
* auto-zero point went to NaN in every stepping at tt once the first stage ran
* on 24 uA.
.nodeset v(xamp.xcore.firstp)=0.69 v(xamp.xcore.firstn)=0.69 v(xamp.xcore.gatep)=0.69
.nodeset v(xamp.xcore.gaten)=0.69 v(xamp.xcore.cmx)=0.9 v(xamp.xcore.tail)={vdd-0.64}

* The default 100 DC iterations fall short from this start, and the stepping
* that follows ends in a transient operating point.
.options itl1=500
