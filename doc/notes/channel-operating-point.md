# Channel operating point at full supply

## 1. What failed

The first channel decks (benches/transfer.sp at tt, and a 4 us scratch copy) started the transient from an operating point with vdd and vdd_logic at their full values. ngspice failed gmin stepping, source stepping and its transient fallback, and every node of the channel came out as NaN, with "The temperature limiting function received NaN" from the npn13G2 model. A block deck of the same bias, array and npn pair converged, and so did the amplifier with the capacitor network in the stability bench.

## 2. Cause

With all nodes guessed at 0 V, the first Newton steps drive the npn nodes far beyond a diode voltage, and the self-heating npn13G2 model turns the resulting power into NaN before any stepping scheme can recover. The summing nodes also have no DC path outside auto-zero, so the operating point of the integrator is singular in every state but auto-zero.

## 3. Fix

The channel benches (benches/channel.inc) ramp vdd and vdd_logic from 0 V in 200 ns, so the run starts from the zero state that a powered-off part has, and rst_n is released after the ramp. The transient then converges at every corner. The noise bench, which needs a true operating point, instantiates the blocks with the switch lines held at fixed levels, puts a noiseless 1 GOhm resistor across each CF to give the summing nodes a DC level, and sets starting voltages on the npn and summing nodes.

## 4. Remaining case

At slow_cold the first operating point of the noise bench still converges only through ngspice's transient fallback, which signoff notes. Starting voltages of 0.65/0.72 V and 0.74/0.80 V on the npn nodes gave the same noise figure within 0.03 % (0.0780 C), so the operating point is taken as settled.
