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

* npn starting points, 2 mV/K below 0.65 V at 27 C
let vbe_low = 0.65 - 0.002*($temp - 27)
let vbe_high = vbe_low + 0.075*($temp + 273.15)/300.15
alterparam vbe_low = $&vbe_low
alterparam vbe_high = $&vbe_high

* Each state is reloaded, and below 0 C its operating point comes from a
* transient from zero alone, as in the stability bench. The reference source
* is the input that .noise asks for; it needs an AC magnitude after each reset.

* auto-zero state, stored on CF as it opens
alterparam config=1
reset
if $temp lt 0
  optran 0 0 0 10n 40u 0
end
alter vref acmag=1
op
let dvbe = v(q2) - v(q1)
echo $&dvbe > noise_states.txt
noise v(sump, xnet.cfp) VREF dec 20 10k 10G
echo $&onoise_total >> noise_states.txt

* transfer A state
alterparam config=2
reset
if $temp lt 0
  optran 0 0 0 10n 40u 0
end
alter vref acmag=1
noise v(outp, outn) VREF dec 20 10k 10G
echo $&onoise_total >> noise_states.txt

* hold and sampling state
alterparam config=3
reset
if $temp lt 0
  optran 0 0 0 10n 40u 0
end
alter vref acmag=1
noise v(xnet.cinp, q1) VREF dec 20 10k 10G
echo $&onoise_total >> noise_states.txt
noise v(outp, outn) VREF dec 20 10k 10G
echo $&onoise_total >> noise_states.txt
.endc

.end
