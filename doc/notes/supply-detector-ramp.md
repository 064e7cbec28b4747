# vdd_logic detector through a slow ramp

## 1. What failed

The first detector was a long-channel sense NMOS on vdd_logic with three long PMOS in series as its load, followed by a long inverter and a line driver. Run with the channel through a 10 us vdd_logic ramp at tt (supply bench), vdd drew up to 206 uA for about 0.4 us as vdd_logic passed 0.66 to 0.72 V. A first repair with a Schmitt trigger of long devices kept the current but no longer saw a 1 us dip to 0.3 V at all.

## 2. Cause

The line driver had the long inverter's slow output on its gate, so it sat at mid-rail while the input crossed, and its crowbar current flowed for as long as the ramp took to move the sense node. In the second version the Schmitt trigger drove the heavily loaded good line itself, and the sense node, on a load of long PMOS in the triode region (about 33 MOhm) and the large gates of the trigger, rose with a time constant near 1 us, so a 1 us dip ended before it reached the trigger.

## 3. Fix

The load is two long PMOS (about 0.15 uA), the trigger uses small 0.3/1 um devices so the sense node carries about 10 fF, and the trigger drives only a small inverter, which drives the good and bad line drivers. Through a 10 us ramp the average current is 0.3 to 0.4 uA at the three corners and the line drivers only charge their loads; a 1 us dip to 0.3 V asserts bad within 0.12 to 0.17 us. Figures from a scratch deck of the detector alone with 0.4 and 0.6 pF on its lines, outside the project's benches.
