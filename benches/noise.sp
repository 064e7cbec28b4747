channel noise estimate from .noise in the sampling, auto-zero and transfer states
* ------------------------------------------------------------------------------
* noise.sp    output noise of one read, estimated from .noise
* ------------------------------------------------------------------------------

* ngspice has no periodic noise analysis, so a read is estimated from three
* static states of the loop bench's network: hold (which is also the sampling
* state), auto-zero and transfer A. The sampled terms are taken on one side
* and counted for both as independent, which counts the noise common to both
* sides (vcm) twice: the estimate is an upper bound. Probes across both sides
* of the network's inner plates left the operating point singular.

.include loop.inc

.control
shell rm -f noise_states.txt

* hold and sampling state
alterparam config=3
reset
op
let dvbe = v(q2) - v(q1)
echo $&dvbe > noise_states.txt
noise v(xnet.cinp, q1) VREF dec 20 10k 10G
echo $&onoise_total >> noise_states.txt
noise v(outp, outn) VREF dec 20 10k 10G
echo $&onoise_total >> noise_states.txt

* auto-zero state, stored on CF as it opens
alterparam config=1
reset
noise v(sump, xnet.cfp) VREF dec 20 10k 10G
echo $&onoise_total >> noise_states.txt

* transfer A state
alterparam config=2
reset
noise v(outp, outn) VREF dec 20 10k 10G
echo $&onoise_total >> noise_states.txt
.endc

.end
