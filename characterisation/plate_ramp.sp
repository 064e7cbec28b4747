CIN plate ramp and npn nodes at power-down, network and npn pair
* ------------------------------------------------------------------------------
* plate_ramp.sp    CIN plate ramp and npn nodes at power-down
* ------------------------------------------------------------------------------

.include ../circuits/sc_network.sp
.include ../circuits/npn_pair.sp

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------

* ideal vcm, summing nodes and outputs in place of the bias block and amplifier
Vdd    vdd    0 {vdd}
Vvcm   vcm    0 {vdd/2}
Vsump  sump   0 {vdd/2}
Vsumn  sumn   0 {vdd/2}
Voutp  outp   0 {vdd/2}
Voutn  outn   0 {vdd/2}
Vref   vref   0 1.2

* ------------------------------------------------------------------------------
* Control lines
* ------------------------------------------------------------------------------

* Hold until 1 us, CIN on vcm and CF across the outputs, then power-down, in
* which every switch line falls and pwr_b rises. 2 ns edges through 1 kOhm.
Vup    up_in   0 PWL(0 {vdd} 1u {vdd} 1.002u 0)
Vdown  down_in 0 PWL(0 0 1u 0 1.002u {vdd})
Vlow   low_in  0 0
Vhigh  high_in 0 {vdd}

Rpwr   up_in   pwr    1k
Rpwrb  down_in pwr_b  1k
Rsamp  up_in   samp   1k
Rsampb down_in samp_b 1k
Rint   up_in   int    1k
Rintb  down_in int_b  1k
Roff   up_in   off    1k
Roffb  down_in off_b  1k
Rlow   low_in  low    1k
Rhigh  high_in high   1k

* ------------------------------------------------------------------------------
* Network and npn pair
* ------------------------------------------------------------------------------

Xnet   vdd 0 pwr pwr_b q1 q2 sump sumn outp outn vcm vref
+ samp samp_b low high low high low high int int_b off off_b sc_network
Xnpn   q1 q2 0 npn_pair

* array currents of the hold state (unit p low on q1), off with pwr
Iq1    0 q1 PWL(0 2u  1u 2u  1.002u 0)
Iq2    0 q2 PWL(0 34u 1u 34u 1.002u 0)

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

* The ramp runs from the pwr_b edge until both plates are within 50 mV of vss.
.control
save v(vdd) v(pwr_b) v(xnet.cinp) v(xnet.cinn) v(q1) v(q2)
tran 1n 3u 0 2n

let start = v(xnet.cinp)[0]
let half = v(vdd)[0]/2
meas tran t_edge when v(pwr_b)=$&half rise=1
meas tran t_plate_p when v(xnet.cinp)=0.05 fall=1
meas tran t_plate_n when v(xnet.cinn)=0.05 fall=1
meas tran q1_min min v(q1) from=0.9u to=3u
meas tran q2_min min v(q2) from=0.9u to=3u

* the later plate and the lower node
let t_plate = t_plate_p
if t_plate_n gt t_plate_p
  let t_plate = t_plate_n
end
let q_min = q1_min
if q2_min lt q1_min
  let q_min = q2_min
end

let ramp_us = 1e6*(t_plate - t_edge)
let v_npn_min_mv = 1e3*q_min
let plate_hold_v = start
echo "ramp_us = $&ramp_us"
echo "v_npn_min_mv = $&v_npn_min_mv"
echo "plate_hold_v = $&plate_hold_v"
.endc

.end
