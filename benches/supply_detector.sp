vdd_logic detector alone: trip, current and dip response
* ------------------------------------------------------------------------------
* supply_detector.sp    trip level, own current and dip response
* ------------------------------------------------------------------------------

.include ../circuits/supply_detector.sp

Vdd    vdd   0 {vdd}
Vlogic logic 0 PWL(0 0 2u 0 12u {vdd_logic} 20u {vdd_logic} 20.02u 0.3 21u 0.3 21.02u {vdd_logic})
Rlogic logic logic_in 1k

Xdut   vdd 0 logic_in good bad supply_ok supply_detector

* 32 shifter gates and the route along the row, each line (26 with 400 and
* 600 fF before the six shifters of the trim code, scaled)
Xgood  good      0 cparasitic c=490f
Xbad   bad       0 cparasitic c=740f
Xok    supply_ok 0 cparasitic c=20f

.csparam vdd_half = {vdd/2}
.csparam logic_level = {vdd_logic}

.control

* trip level and own current from a slow sweep
dc Vlogic 0 1.4 0.005
meas dc trip_rise when v(bad)=$&vdd_half fall=1
let idd = -i(Vdd)
meas dc i_up find idd at=$&logic_level
let trip_v = trip_rise
let i_detector_ua = 1e6*i_up
echo "trip_v = $&trip_v"
echo "i_detector_ua = $&i_detector_ua"

* a 10 us ramp and a 1 us dip to 0.3 V, timed to bad, since supply_ok falls
* with its own supply
tran 2n 24u
let idd = -i(Vdd)
meas tran i_ramp avg idd from=2u to=12u
meas tran t_bad when v(bad)=$&vdd_half rise=1 from=20u
let i_ramp_ua = 1e6*i_ramp
let dip_response_ns = 1e9*(t_bad - 20.01u)
echo "i_ramp_ua = $&i_ramp_ua"
echo "dip_response_ns = $&dip_response_ns"
.endc

.end
