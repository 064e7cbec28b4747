Bandgap over temperature, supply and code, start-up, COFF kick, loops and noise
* ------------------------------------------------------------------------------
* bandgap.sp    bandgap block bench
* ------------------------------------------------------------------------------

.include ../circuits/bandgap.sp

* ------------------------------------------------------------------------------
* Supplies and inputs
* ------------------------------------------------------------------------------

* DC values serve the sweeps, loops and noise; the ramps serve the transient.
* The supply ramps from an all-zero state, pwr rises once the supply is up,
* falls at 45 us and rises again at 60 us.
VDD    vdd  0  dc {vdd} ac 0 pwl(0 0 0.2u {vdd})
VEN    en   0  dc 1 pwl(0 0 1u 0 1.02u 1 45u 1 45.02u 0 60u 0 60.02u 1)
BPWR   pwr_in   0  v = v(vdd)*v(en)
BPWRB  pwr_b_in 0  v = v(vdd)*(1 - v(en))
RPWR   pwr_in   pwr    1k
RPWRB  pwr_b_in pwr_b  1k

* trim lines decoded from one code source, t0 the LSB
VCODE  code 0 0
.func bit(n) {floor(floor(v(code) + 0.5)/n) - 2*floor(floor(v(code) + 0.5)/(2*n))}
BT0    t0_in    0  v = v(vdd)*bit(1)
BT1    t1_in    0  v = v(vdd)*bit(2)
BT2    t2_in    0  v = v(vdd)*bit(4)
BT3    t3_in    0  v = v(vdd)*bit(8)
BT4    t4_in    0  v = v(vdd)*bit(16)
BT5    t5_in    0  v = v(vdd)*bit(32)
BT0B   t0_b_in  0  v = v(vdd)*(1 - bit(1))
BT1B   t1_b_in  0  v = v(vdd)*(1 - bit(2))
BT2B   t2_b_in  0  v = v(vdd)*(1 - bit(4))
BT3B   t3_b_in  0  v = v(vdd)*(1 - bit(8))
BT4B   t4_b_in  0  v = v(vdd)*(1 - bit(16))
BT5B   t5_b_in  0  v = v(vdd)*(1 - bit(32))
RT0    t0_in    t0     1k
RT1    t1_in    t1     1k
RT2    t2_in    t2     1k
RT3    t3_in    t3     1k
RT4    t4_in    t4     1k
RT5    t5_in    t5     1k
RT0B   t0_b_in  t0_b   1k
RT1B   t1_b_in  t1_b   1k
RT2B   t2_b_in  t2_b   1k
RT3B   t3_b_in  t3_b   1k
RT4B   t4_b_in  t4_b   1k
RT5B   t5_b_in  t5_b   1k

* ------------------------------------------------------------------------------
* Bandgap with loop probes
* ------------------------------------------------------------------------------

* The cell is built from its core with one probe in each loop, between the
* amplifier output and the gate that it drives. The probes are shorts outside
* the loop analyses.
XBG    vdd 0 pwr pwr_b t0 t1 t2 t3 t4 t5 t0_b t1_b t2_b t3_b t4_b t5_b vref
+ core_drive core_gate buffer_drive buffer_gate bandgap_core
VPRC   core_gate   core_drive   dc 0 ac 0
IPRC   0 core_gate   dc 0 ac 0
VPRB   buffer_gate buffer_drive dc 0 ac 0
IPRB   0 buffer_gate dc 0 ac 0

* ------------------------------------------------------------------------------
* COFF load
* ------------------------------------------------------------------------------

* Reference switches and units as in the sc_network, top plates on vcm. off
* rises at 25 us and falls at 35 us, so each side takes 1.2 pF from vss to
* vref once while the other leaves.
VOFF   off_in   0  dc 0 pwl(0 0 25u 0 25.002u 1 35u 1 35.002u 0)
BOFF   off_v    0  v = v(vdd)*v(off_in)
BOFFB  off_b_v  0  v = v(vdd)*(1 - v(off_in))
ROFF   off_v    off    1k
ROFFB  off_b_v  off_b  1k
VCM    vcm 0 {vdd/2}

XRP1   refp off   vref 0   sg13_hv_nmos w=1u l=0.45u
XRP2   refp off_b vref vdd sg13_hv_pmos w=2u l=0.45u
XRP3   refp off_b 0    0   sg13_hv_nmos w=1u l=0.45u
XRN1   refn off_b vref 0   sg13_hv_nmos w=1u l=0.45u
XRN2   refn off   vref vdd sg13_hv_pmos w=2u l=0.45u
XRN3   refn off   0    0   sg13_hv_nmos w=1u l=0.45u
XCP0   vcm  refp cap_cmim w=16.33u l=16.33u
XCP1   vcm  refp cap_cmim w=16.33u l=16.33u
XCP2   vcm  refp cap_cmim w=16.33u l=16.33u
XCN0   vcm  refn cap_cmim w=16.33u l=16.33u
XCN1   vcm  refn cap_cmim w=16.33u l=16.33u
XCN2   vcm  refn cap_cmim w=16.33u l=16.33u

* route from the bandgap to the network, and the plates' bottom wiring
XWREF  vref 0 cparasitic c=200f
XWRP   refp 0 cparasitic c=30f
XWRN   refn 0 cparasitic c=30f

* ------------------------------------------------------------------------------
* rppd noise check
* ------------------------------------------------------------------------------

* A lone rppd biased by 1 nA, whose noise density is compared with 4kTR
XRCHK  check 0 0 rppd w=1u l=100u b=0
ICHK   0 check dc 1n ac 0

* Starting points near the tt values keep each operating point away from the
* zero-current state.
.nodeset v(xbg.pgate)={vdd-1.0} v(xbg.q1)=0.68 v(xbg.sense)=0.68 v(xbg.q2)=0.59
.nodeset v(core_drive)=0.77 v(buffer_drive)=2.16 v(vref)=1.2 v(xbg.filtered)=1.04
.nodeset v(xbg.nbias)=0.76 v(xbg.start_core)=0 v(xbg.start_buffer)=0
.options itl1=400 gmin=1e-14

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.control
set wr_singlescale
set appendwrite
shell rm -f bandgap_codes.txt bandgap_drift.txt bandgap_supply.txt bandgap_loop_core.txt bandgap_loop_buffer.txt bandgap_noise.txt bandgap_check.txt bandgap_wave.txt

* trim code at 27 C, as in the trim bench
option temp=27
dc vcode 0 63 1
wrdata bandgap_codes.txt v(vref)
let error = abs(v(vref) - 1.2)
let trim = 0
let k = 1
while k < 64
  if error[k] < error[trim]
    let trim = k
  end
  let k = k + 1
end
set trim_code = "$&trim"

* Vref at -40, 27 and 85 C at the trim code and codes 4 and 59, one line each
* in this order. reset before each operating point clears the state that the
* last one left, which can lead the solver to a wrong state, and with it the
* altered code and temperature.
foreach code $trim_code 4 59
  foreach degrees -40 27 85
    reset
    alter vcode dc=$code
    option temp=$degrees
    op
    wrdata bandgap_drift.txt v(vref)
  end
end

* supply from 3.0 to 3.6 V at 27 C and the trim code
reset
alter vcode dc=$trim_code
option temp=27
dc vdd 3.0 3.6 0.05
wrdata bandgap_supply.txt v(vref)

* The remaining analyses run at the corner's temperature, which reset restores.
reset
alter vcode dc=$trim_code

* core loop, voltage and current injection
alter vprc acmag=1
ac dec 20 100 100meg
let vl = v(core_gate)
let il = i(vprc)
set voltage_plot = $curplot
alter vprc acmag=0
alter iprc acmag=1
ac dec 20 100 100meg
let vl = v(core_gate)
let il = i(vprc)
let t = -1/(1 - 1/(2*({$voltage_plot}.il*vl - {$voltage_plot}.vl*il) + {$voltage_plot}.vl + il))
let t_re = real(t)
let t_im = imag(t)
wrdata bandgap_loop_core.txt t_re t_im
alter iprc acmag=0

* buffer loop with the COFF side that sits on vref
alter vprb acmag=1
ac dec 20 100 100meg
let vl = v(buffer_gate)
let il = i(vprb)
set voltage_plot = $curplot
alter vprb acmag=0
alter iprb acmag=1
ac dec 20 100 100meg
let vl = v(buffer_gate)
let il = i(vprb)
let t = -1/(1 - 1/(2*({$voltage_plot}.il*vl - {$voltage_plot}.vl*il) + {$voltage_plot}.vl + il))
let t_re = real(t)
let t_im = imag(t)
wrdata bandgap_loop_buffer.txt t_re t_im
alter iprb acmag=0

* vref noise density, without KLU, which breaks .noise. A read samples vref
* at the ends of sample 1, transfer 1, sample 2 and transfer 2, 4 us apart and
* all with one sign, so bandgap.py weights the density by the mean of four such
* samples and integrates it from 100 Hz, below which vref wanders more slowly
* than a sequence of reads and counts as drift, to 10 MHz, above which the
* filter and the buffer pass nothing. The spectrum is the plot before the
* integrated one.
alter vdd acmag=1
noise v(vref) vdd dec 20 10 100meg
setplot previous
wrdata bandgap_noise.txt onoise_spectrum
alter vdd acmag=0

* rppd check: density at 1 kHz and the resistance at 1 nA
op
let r_check = v(check)/1n
set r_check = "$&r_check"
alter ichk acmag=1
noise v(check) ichk dec 10 1k 10k
setplot previous
let density = onoise_spectrum[0]
echo $r_check $&density > bandgap_check.txt

* start from zero, two COFF switchings, power-down and a second start
unset wr_singlescale
save v(vref) v(pwr) v(off) v(xbg.q1) v(xbg.q2) i(vdd)
tran 10n 80u 0 20n uic
wrdata bandgap_wave.txt v(pwr) v(off) v(vref) v(xbg.q1) v(xbg.q2) i(vdd)
.endc

.end
