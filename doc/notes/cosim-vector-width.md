# Co-simulation output vector above 32 bits

## 1. What failed

With the six code lines added, the sequencer's output vector for d_cosim grew from 27 to 33 bits. The Verilator library built by vlnggen then held pwr low in every channel deck, while all other lines followed the cycle table. The analog part never powered up, yet valid rose on time, because it comes from the sequencer alone. The offset bench at tt read 2.5e-17 V with valid high and looked like a clean pass, and the wake-up bench drew 0.15 to 2 uA from vdd during both reads instead of about 200 uA. The cosim bench passed too, since it checked only the steering, code, off and valid lines.

## 2. Cause

ngspice's verilator_shim.cpp (ngspice 45) reads and writes each port bit as `topp->name & (1 << i)`. The shift is done on a 32-bit int, so for a 33-bit port (a 64-bit QData in Verilator) bit 32 is read through a shift that x86 masks to 0, and pwr, the top bit, shows code0. Both codes in the cosim bench were even, so pwr stayed low there as well. Splitting the vector into two ports does not help, because Verilator emits ports grouped by width, and vlnggen would then place the code ahead of the other lines.

## 3. Fix

rtl/sequencer.mk copies the installed shim sources into build/vl, changes every `(1 << ` into `(1ULL << `, and puts that folder first on the source path of the vlnggen run, so the library is built from the corrected copy. The recipe stops if the replacement finds nothing or leaves a 32-bit shift behind. The cosim bench now checks all nine control lines at seven times of the first read, and pwr again between the reads and in the second. Its two codes (45 and 26) differ in every bit, so a pwr line that shows code0 is wrong in one of the two places. Against a library built from the stock shim the bench counts 8 errors, against the corrected one none.
