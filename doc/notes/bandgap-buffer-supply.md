# Bandgap buffer and the supply

## 1. What failed

Vref moved by 2.05 mV from 3.0 to 3.6 V at 27 C and the trim code (bandgap bench, tt). The filtered core voltage moved by 21 uV over the same sweep.

## 2. Cause

The buffer amplifier had 20/2 um NMOS inputs and 4/8 um PMOS loads, 47 dB of gain. Its mirror node follows the supply while its output sits at Vref plus the follower's gate voltage, and the difference in load drain voltage appeared at the input as an offset that changed by 1.8 mV from 3.0 to 3.6 V, 1.15 times over at Vref.

## 3. Fix

The inputs are now 40/6 um and the loads 4/16 um, which brings the shift to 0.66 to 0.68 mV at the three corners. Longer devices still cost buffer margin (54 deg with 40/4 um inputs and 8/24 um loads), so the buffer margin of 58 deg at fast_hot limits this route.
