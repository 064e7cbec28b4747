# Probes across both sides of the network

## 1. What failed

The noise estimate was to take each sampled voltage across both sides of the network (CIN top plate against its npn node on each side, and the summing node against the CF plate). ngspice's .noise takes one node pair as its output, so the bench first read these differences with voltage-controlled voltage sources, then with behavioural sources, whose controlling nodes were the network's inner plates (xnet.cinp, xnet.cfp and their twins). With either kind, the operating point of some states failed in its first iteration with a NaN in the npn13G2's self-heating node, and gmin stepping, source stepping and the transient operating point all failed after it. Copies of the bench without the probes converged in every state at tt. Adding a 1 TOhm shunt on every node, or nodesets on the npn nodes, made some corners converge and others fail.

## 2. Cause

Not found. The probes read the right voltage where the point converged (0.998 V across CIN at tt, vcm less the npn node), so they do reach the inner nodes, but their presence makes the first Newton step unstable.

## 3. Fix

The bench adds no source. .noise accepts any pair of nodes as its output, inner plates included, and the variance of a term (x1 - x2) - (x3 - x4) follows from the totals of the six pairs of its four nodes: with weights c that sum to zero, var(sum c x) = -sum over i < j of c_i c_j var(x_i - x_j). benches/noise.sp runs the six pairs of the sampling term (CIN top plate and npn node of each side) and of the auto-zero term (summing node and CF plate of each side), and benches/noise.py sums them. At tt the sampling term came out at 27.6 uV, against 31.9 uV on one side alone and 52.9 uV for the two sides counted as independent, and the estimate of a read fell from 0.101 C to 0.081 C (scratch run of the noise bench at tt).
