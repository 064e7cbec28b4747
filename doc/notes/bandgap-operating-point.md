# Bandgap operating points in the DC sweeps

## 1. What failed

At slow_cold the trim bench's temperature sweep at code 63 began at 1.371 V, where a direct operating point gives 1.241 V, and stayed 36 mV low down to -40 C. At code 0 the first points of each sweep lay 0.6 to 1 mV off the values that later runs gave. Repeated operating points at one condition alternated between 1.16497 and 1.16561 V.

## 2. Cause

ngspice starts each sweep and each operating point from the state that the last analysis left. A jump of 60 C and a trim code from there led Newton's method to a wrong state of the circuit. A fresh start from the nodesets needed dynamic gmin stepping, whose result held the selector nodes up to 0.2 mV apart although no current flows in them, and the core and buffer loops multiplied that.

## 3. Fix

Both bandgap benches run reset before every sweep and every operating point after the first, so each starts from the nodesets, and they set gmin to 1e-14. An absolute tolerance of 1e-15 A fixed the same points but failed to converge in one of the 30 mismatch samples. The post script rejects any table curve that bends by more than 0.3 mV between two 5 C steps and any drift point that departs from the code sweep.
