# Probes across both sides of the network

## 1. What failed

The noise estimate was to take each sampled voltage across both sides of the network (CIN top plate against its npn node on each side, and the summing node against the CF plate). ngspice's .noise takes one node pair as its output, so the bench first read these differences with voltage-controlled voltage sources, then with behavioural sources, whose controlling nodes were the network's inner plates (xnet.cinp, xnet.cfp and their twins). With either kind, the operating point of some states failed in its first iteration with a NaN in the npn13G2's self-heating node, and gmin stepping, source stepping and the transient operating point all failed after it. Copies of the bench without the probes converged in every state at tt. Adding a 1 TOhm shunt on every node, or nodesets on the npn nodes, made some corners converge and others fail.

## 2. Cause

Not found. The probes read the right voltage where the point converged (0.998 V across CIN at tt, vcm less the npn node), so they do reach the inner nodes, but their presence makes the first Newton step unstable.

## 3. Fix

The noise bench reads each sampled term on one side (v(xnet.cinp, q1) and v(sump, xnet.cfp)), which ngspice accepts as an output without any source in the circuit, and counts the two sides as independent. That counts the noise common to both sides (vcm) twice, so the figure is an upper bound, and the bench says so. The differential estimate stays open in the pending list.
