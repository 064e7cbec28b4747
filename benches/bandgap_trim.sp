Bandgap trim code at 27 C and Vref table over temperature
* ------------------------------------------------------------------------------
* bandgap_trim.sp    trim code sweep and Vref table
* ------------------------------------------------------------------------------

.include ../circuits/bandgap.sp

* ------------------------------------------------------------------------------
* Supplies and inputs
* ------------------------------------------------------------------------------

VDD    vdd      0  {vdd}
VPWR   pwr_in   0  {vdd}
VPWRB  pwr_b_in 0  0
RPWR   pwr_in   pwr    1k
RPWRB  pwr_b_in pwr_b  1k

* trim lines decoded from one code source, t0 the LSB
VCODE  code 0 0
.func bit(n) {floor(floor(v(code) + 0.5)/n) - 2*floor(floor(v(code) + 0.5)/(2*n))}
BT0    t0_in    0  v = {vdd}*bit(1)
BT1    t1_in    0  v = {vdd}*bit(2)
BT2    t2_in    0  v = {vdd}*bit(4)
BT3    t3_in    0  v = {vdd}*bit(8)
BT4    t4_in    0  v = {vdd}*bit(16)
BT5    t5_in    0  v = {vdd}*bit(32)
BT0B   t0_b_in  0  v = {vdd}*(1 - bit(1))
BT1B   t1_b_in  0  v = {vdd}*(1 - bit(2))
BT2B   t2_b_in  0  v = {vdd}*(1 - bit(4))
BT3B   t3_b_in  0  v = {vdd}*(1 - bit(8))
BT4B   t4_b_in  0  v = {vdd}*(1 - bit(16))
BT5B   t5_b_in  0  v = {vdd}*(1 - bit(32))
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

XBG vdd 0 pwr pwr_b t0 t1 t2 t3 t4 t5 t0_b t1_b t2_b t3_b t4_b t5_b vref bandgap
XWREF vref 0 cparasitic c=200f

* Starting points near the tt values keep the first operating point away from
* the zero-current state.
.nodeset v(xbg.xcore.pgate)={vdd-1.0} v(xbg.xcore.q1)=0.68 v(xbg.xcore.sense)=0.68
.nodeset v(xbg.xcore.q2)=0.59 v(xbg.core_drive)=0.77 v(xbg.buffer_drive)=2.16
.nodeset v(vref)=1.2 v(xbg.xcore.filtered)=1.04 v(xbg.xcore.nbias)=0.76
.nodeset v(xbg.xcore.start_core)=0 v(xbg.xcore.start_buffer)=0
.options itl1=400 gmin=1e-14

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.control
set wr_singlescale
set appendwrite
shell rm -f bandgap_codes.txt bandgap_temps.txt bandgap_table.txt

* code sweep at 27 C
option temp=27
dc vcode 0 63 1
wrdata bandgap_codes.txt v(vref)

* code nearest 1.200 V
let error = abs(v(vref) - 1.2)
let trim = 0
let k = 1
while k < 64
  if error[k] < error[trim]
    let trim = k
  end
  let k = k + 1
end
echo trim code $&trim

* Temperature sweeps in 5 C steps. Each starts next to 27 C from the starting
* points above and runs outwards: a sweep that goes on from the state that the
* last one left, 60 C and a code away, can settle on a wrong state, and one
* that starts at -40 C costs twice as many iterations. reset clears the state
* and the altered code. bandgap.py writes the table from these rows.
set trim_code = "$&trim"
foreach code 0 16 32 48 63 $trim_code
  reset
  alter vcode dc=$code
  dc temp 25 -40 -5
  let code_now = 0*v(vref) + $code
  wrdata bandgap_temps.txt v(vref) code_now
  reset
  alter vcode dc=$code
  dc temp 30 85 5
  let code_now = 0*v(vref) + $code
  wrdata bandgap_temps.txt v(vref) code_now
end
.endc

.end
