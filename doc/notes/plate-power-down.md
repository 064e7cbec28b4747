# CIN plates at power-down

## 1. What failed

At every power-down the CIN plates were pulled from vcm to vss by 1/0.45 um switches in a few nanoseconds. The charge on CIN pulled both npn nodes to about -0.66 V at tt (-0.58 V at fast_hot), because the 0.3/2 um ties that hold the npn nodes in power-down could not carry it, and the collector-substrate junction conducted. Figures from a scratch deck of the network, the npn pair and ideal currents, outside the project's benches.

## 2. Cause

The plate pull-down was stronger than the tie by two orders of magnitude, so the plate edge went through CIN into the npn node instead of through the tie.

## 3. Fix

The pull-downs are current limited (1/1 um, about 0.15 mA) and the ties are 8/0.45 um with two fingers (about 4 mS). The plate ramp ends within 0.25 us at every corner, before a short enable pulse can restart the read, and the npn nodes stay above -45 mV. The wakeup bench prints the lowest npn node as v_npn_min_v through a 150 ns enable pulse and the final power-down.
