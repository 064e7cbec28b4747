# Bias start-up pull-up current

## 1. What failed

The start-up pull-up (XS1 in circuits/bias.sp) was drawn as an hv PMOS of 0.5/40 um with its gate on pwr_b, meant to carry about 0.1 uA while the bias is on. The operating point of the bias with the array at tt (3.3 V, 27 C, ngspice run in the scratch folder) showed 1.15 uA in it. The pull-up sees the whole supply as gate drive, so its overdrive is about 2.6 V and not the fraction of a volt that the first estimate assumed.

## 2. Fix

XS1 is now 0.3/100 um, which gives 0.30 uA at tt. The start-up node still falls to 4 mV once the core runs, and the start-up bench (benches/startup.sp) starts the core within 0.36 us at tt, slow_cold and fast_hot (0.30, 0.36 and 0.28 us).
