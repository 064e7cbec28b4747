# Level shifter leakage at fast_hot

## 1. What failed

The first cut of the level shifter built its input inverter on vdd_logic from two lv devices (sg13_lv_pmos 1u/0.5u, sg13_lv_nmos 0.5u/0.5u). The shifter bench (benches/level_shifter.sp, run directly in ngspice with the ff models at 85 C, 3.6 V and 1.32 V) gave 7.6 nA from vdd_logic with the input low, so 8.3 nA in all against the 5 nA budget of one shifter.

## 2. Cause

The off lv NMOS leaks about 7 nA at ff and 85 C. A device check at 1.32 V gave the following drain currents.

| Device | W/L (um) | Off current |
|---|---|---|
| sg13_lv_nmos | 0.5/0.5 | 7.3 nA |
| sg13_lv_nmos | 0.3/1 | 5.6 nA |
| sg13_lv_nmos | 0.3/2 | 4.2 nA |
| sg13_hv_nmos | 0.5/0.5 | 3.1 pA |
| sg13_lv_pmos | 1/0.5 | 0.32 nA |

A longer channel barely helps, so sizing cannot bring the lv NMOS inside the budget.

## 3. Fix

The inverter keeps an lv PMOS (0.5u/0.5u) and uses an hv NMOS (0.5u/0.5u) as pull-down. The hv NMOS still conducts 18 uA with a 1.08 V gate at slow_cold. The same bench then gave 0.97 nA at fast_hot (0.76 nA from vdd, 0.20 nA from vdd_logic).

Note that the kit's sg13g2_buf_2 ahead of each shifter is built from lv devices and leaks in the same way. Its current is not part of the shifter figure and belongs to the power-down logic current.
