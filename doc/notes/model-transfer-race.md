# Transfer start value of the model

## 1. What failed

The first model took the output at the start of each transfer in a process of its own, `always @(posedge xa, posedge xb) start = vout;`, while the integrator's process woke on the same edges. With that process moved below the integrator's in a scratch copy, Icarus ran the integrator first: the 27 C trim read 32.4 mV instead of 64.8 mV, and reads at -40 C came out near -7 C. The sequencer testbench around the model found this.

## 2. Cause

Two processes that wake on one edge run in an order that the language leaves open. The integrator's result depended on `start` having been taken first, which held only for one source order in one simulator.

## 3. Fix

The integrator's process takes `start` itself, when a transfer switch has just closed (a flag of the last state kept in the same process), so one process owns the output and its start value. The model's reads and the testbench's figures were the same after the fix.
