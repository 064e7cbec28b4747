channel noise estimate from .noise in the sampling, auto-zero and transfer states
* ------------------------------------------------------------------------------
* noise.sp    output noise of one read, estimated from .noise
* ------------------------------------------------------------------------------

* ngspice has no periodic noise analysis, so a read is estimated from three
* static states of the loop bench's network: hold (which is also the sampling
* state), auto-zero and transfer A. .noise takes one node pair as its output,
* so a term sampled across both sides, (a - b) - (c - d), comes from the six
* pairs of its four nodes (noise.py sums them); the noise common to both
* sides, such as that of vcm, cancels in the sum as it does in the channel.

.include loop.inc
.include ../circuits/bandgap.sp

* bandgap beside the loop at mid-code, for the noise of vref alone; the loop's
* own vref comes from its quiet source, so the term is counted once
XBG vdd vss pwr pwr_b low low low low low high high high high high high low vref_bg bandgap

* bandgap starting points near its tt values, as in its own benches
.nodeset v(xbg.xcore.pgate)={vdd-1.0} v(xbg.xcore.q1)=0.68 v(xbg.xcore.sense)=0.68
.nodeset v(xbg.xcore.q2)=0.59 v(xbg.core_drive)=0.77 v(xbg.buffer_drive)=2.16
.nodeset v(vref_bg)=1.2 v(xbg.xcore.filtered)=1.04 v(xbg.xcore.nbias)=0.76
.nodeset v(xbg.xcore.start_core)=0 v(xbg.xcore.start_buffer)=0

.control
shell rm -f noise_states.txt

* npn starting points, 2 mV/K below 0.65 V at 27 C
let vbe_low = 0.65 - 0.002*($temp - 27)
let vbe_high = vbe_low + 0.075*($temp + 273.15)/300.15
alterparam vbe_low = $&vbe_low
alterparam vbe_high = $&vbe_high

* The npn13G2's self-heating is turned off, as in the stability bench: the
* auto-zero point met its NaN at tt once the amplifier's cell was simulated
* whole, and the pair heats by about 0.07 K, which bears on no noise term.
alterparam npn13g2 selft=0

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
echo dvbe $&dvbe > noise_states.txt
* (sump - cfp) - (sumn - cfn), nodes 1 to 4
noise v(sump, xnet.cfp) VREF dec 20 10k 10G
echo autozero 1 2 $&onoise_total >> noise_states.txt
noise v(sump, sumn) VREF dec 20 10k 10G
echo autozero 1 3 $&onoise_total >> noise_states.txt
noise v(sump, xnet.cfn) VREF dec 20 10k 10G
echo autozero 1 4 $&onoise_total >> noise_states.txt
noise v(xnet.cfp, sumn) VREF dec 20 10k 10G
echo autozero 2 3 $&onoise_total >> noise_states.txt
noise v(xnet.cfp, xnet.cfn) VREF dec 20 10k 10G
echo autozero 2 4 $&onoise_total >> noise_states.txt
noise v(sumn, xnet.cfn) VREF dec 20 10k 10G
echo autozero 3 4 $&onoise_total >> noise_states.txt

* transfer A state
alterparam config=2
reset
if $temp lt 0
  optran 0 0 0 10n 40u 0
end
alter vref acmag=1
noise v(outp, outn) VREF dec 20 10k 10G
echo transfer $&onoise_total >> noise_states.txt

* hold and sampling state
alterparam config=3
reset
if $temp lt 0
  optran 0 0 0 10n 40u 0
end
alter vref acmag=1
* (cinp - q1) - (cinn - q2), nodes 1 to 4
noise v(xnet.cinp, q1) VREF dec 20 10k 10G
echo sample 1 2 $&onoise_total >> noise_states.txt
noise v(xnet.cinp, xnet.cinn) VREF dec 20 10k 10G
echo sample 1 3 $&onoise_total >> noise_states.txt
noise v(xnet.cinp, q2) VREF dec 20 10k 10G
echo sample 1 4 $&onoise_total >> noise_states.txt
noise v(q1, xnet.cinn) VREF dec 20 10k 10G
echo sample 2 3 $&onoise_total >> noise_states.txt
noise v(q1, q2) VREF dec 20 10k 10G
echo sample 2 4 $&onoise_total >> noise_states.txt
noise v(xnet.cinn, q2) VREF dec 20 10k 10G
echo sample 3 4 $&onoise_total >> noise_states.txt
noise v(outp, outn) VREF dec 20 10k 10G
echo hold $&onoise_total >> noise_states.txt

* vref from 10 Hz, since its slow noise is not chopped and reaches every
* transfer of a read alike
alter vdd acmag=1
noise v(vref_bg) VDD dec 20 10 10G
echo vref $&onoise_total >> noise_states.txt
.endc

.end
