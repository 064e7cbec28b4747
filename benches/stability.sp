Amplifier loop gain by Tian's probe in auto-zero, transfer and hold
* ------------------------------------------------------------------------------
* stability.sp    amplifier loop gain, differential and common mode
* ------------------------------------------------------------------------------

.include loop.inc

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.control
set wr_singlescale

* npn starting points, 2 mV/K below 0.65 V at 27 C
let vbe_low = 0.65 - 0.002*($temp - 27)
let vbe_high = vbe_low + 0.075*($temp + 273.15)/300.15
alterparam vbe_low = $&vbe_low
alterparam vbe_high = $&vbe_high

* The npn13G2's self-heating is turned off for the loop states (its rth
* scales with selft). The pair heats by about 0.07 K, which has no bearing on
* loop gain, and with it on the auto-zero point at fs, 3.0 V, 85 C (a
* crossing) was not found.
alterparam npn13g2 selft=0

set names = ( autozero transfer hold )
foreach config 1 2 3

  alterparam config=$config
  reset

  * Below 0 C the operating point comes from a transient from zero alone,
  * since Newton's iterations there can leave the npn13G2's inner nodes at
  * NaN (design note "Operating point of the loop benches"); reset clears
  * the setting, so it follows every reset.
  if $temp lt 0
    optran 0 0 0 10n 40u 0
  end

  * Every loop is swept from 1 kHz. Below it the 1 GOhm DC paths and CF
  * give the hold loop a resonance near 60 Hz with a Q so high that its
  * phase turned up by 250 deg with the 4.5 pF Miller capacitors, which the
  * unwrapping then carried to the crossover as a margin one turn too large.
  * Every loop gain is above 40 dB at 1 kHz.

  * differential, voltage injection
  alter vprp acmag=0.5
  alter vprn acmag=0.5
  alter vprn acphase=180
  ac dec 20 1k 1g
  let vd = v(outp) - v(outn)
  let id = (i(vprp) - i(vprn))/2
  set voltage_plot = $curplot

  * differential, current injection
  alter vprp acmag=0
  alter vprn acmag=0
  alter iprp acmag=1
  alter iprn acmag=1
  alter iprn acphase=180
  ac dec 20 1k 1g
  let vd = v(outp) - v(outn)
  let id = (i(vprp) - i(vprn))/2
  let t = -1/(1 - 1/(2*({$voltage_plot}.id*vd - {$voltage_plot}.vd*id) + {$voltage_plot}.vd + id))
  let t_re = real(t)
  let t_im = imag(t)
  wrdata stability_{$names[$config]}_dm.txt t_re t_im

  * common mode, voltage injection
  alter iprp acmag=0
  alter iprn acmag=0
  alter iprn acphase=0
  alter vprp acmag=1
  alter vprn acmag=1
  alter vprn acphase=0
  ac dec 20 1k 1g
  let vc = (v(outp) + v(outn))/2
  let ic = i(vprp) + i(vprn)
  set voltage_plot = $curplot

  * common mode, current injection
  alter vprp acmag=0
  alter vprn acmag=0
  alter iprp acmag=0.5
  alter iprn acmag=0.5
  ac dec 20 1k 1g
  let vc = (v(outp) + v(outn))/2
  let ic = i(vprp) + i(vprn)
  let t = -1/(1 - 1/(2*({$voltage_plot}.ic*vc - {$voltage_plot}.vc*ic) + {$voltage_plot}.vc + ic))
  let t_re = real(t)
  let t_im = imag(t)
  wrdata stability_{$names[$config]}_cm.txt t_re t_im
  alter iprp acmag=0
  alter iprn acmag=0

  * vcm follower, voltage injection
  alter vprf acmag=1
  ac dec 20 1k 1g
  let vf = v(vcm_sense)
  let jf = i(vprf)
  set voltage_plot = $curplot

  * vcm follower, current injection
  alter vprf acmag=0
  alter iprf acmag=1
  ac dec 20 1k 1g
  let vf = v(vcm_sense)
  let jf = i(vprf)
  let t = -1/(1 - 1/(2*({$voltage_plot}.jf*vf - {$voltage_plot}.vf*jf) + {$voltage_plot}.vf + jf))
  let t_re = real(t)
  let t_im = imag(t)
  wrdata stability_{$names[$config]}_follower.txt t_re t_im
  alter iprf acmag=0

  * gate-line buffer, voltage injection
  alter vprg acmag=1
  ac dec 20 1k 1g
  let vg = v(gate_sense)
  let jg = i(vprg)
  set voltage_plot = $curplot

  * gate-line buffer, current injection
  alter vprg acmag=0
  alter iprg acmag=1
  ac dec 20 1k 1g
  let vg = v(gate_sense)
  let jg = i(vprg)
  let t = -1/(1 - 1/(2*({$voltage_plot}.jg*vg - {$voltage_plot}.vg*jg) + {$voltage_plot}.vg + jg))
  let t_re = real(t)
  let t_im = imag(t)
  wrdata stability_{$names[$config]}_buffer.txt t_re t_im
  alter iprg acmag=0

end
.endc

.end
