# A measure named after a node hides the node

## 1. What failed

A scratch bias deck measured `meas tran vcm find v(vcm) at=19u` and then wrote `v(vcm)` with wrdata. The written waveform was the constant 1.6465 V from the first time point on, although vcm is held at vss in power-down. A second measure of `v(vcm)` at 14 us failed as out of interval.

## 2. Cause

ngspice stores a measure result as a vector of the same name. After the measure, `v(vcm)` refers to that one-point vector and not to the node voltage, so every later use of it reads the scalar.

## 3. Fix

A measure never carries the name of a node that the deck still uses. The start-up bench names its measures with a unit suffix (for example `i_bias_a`).
