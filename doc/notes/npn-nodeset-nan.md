# npn nodesets and the self-heating node

## 1. What failed

Once the stability bench took iamp and vcm from the bias block and drove the npn pair from the array, its operating point failed at tt. The log printed "The temperature limiting function received NaN" in the first iteration, then dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point all failed. The noise bench, rewired the same way, failed in the same place.

## 2. Cause

Both benches set nodesets of 0.7 V (stability) or 0.74 and 0.8 V (noise) on the npn nodes. With the array as the source, the nodeset holds the node near a Vbe while the array's gate line and the bias core start from their own nodesets, and the first Newton step drives the npn13G2's self-heating node to NaN, from which no stepping recovers. A copy of the bench with the npn nodesets moved to 0.66 and 0.72 V, or removed, converged at once.

## 3. Fix

The npn nodes carry no nodeset. The benches instead set the bias core, the string tap, the follower, iamp, iarray and the array's gate line near their tt values, which the solver then corrects at every corner. Nodesets inside the drawn array are left out, because the extracted netlist need not keep those net names.
