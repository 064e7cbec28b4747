# Co-simulated sequencer across several transients

## 1. What failed

A deck that runs three transients in one `.control` block (at -40, 27 and 85 C, with `option temp=...` and `reset` between the `tran` commands) ran the sequencer only in the first transient. In the second and third, ngspice printed "This VVP simulation has already run and can not be reused" and "mismatched XSPICE/co-simulator input counts: 4/0", and pwr never rose. The same happens without `reset`, because every `tran` re-initialises the d_cosim instance. The run was ngspice 45 with the sequencer_cosim wrapper at typical models.

## 2. Cause

Each new d_cosim instance loads libvvp again and starts a new Icarus run. libvvp contains unique C++ symbols, so it is never unloaded, and its own state refuses a second run in the same process. Loading renamed copies of libvvp (lib_args set through `alterparam` before `reset`) did not help and aborted ngspice in libvvp's start-up, because the copies resolve each other's symbols.

## 3. Workarounds

Two approaches were run and each gave three correct reads (all 27 lines against the cycle table, valid 118 cycles after pwr).

| Approach | Result | User CPU |
|---|---|---|
| Icarus, one ngspice process per temperature | works | 7.2 s for one 30 us transient of the wrapper alone at tt |
| Verilator library in d_cosim, three `tran` commands with `reset` in one deck | works, the model restarts from reset in each | 19.0 s for three 32 us transients |
| Icarus, three `tran` commands in one deck | sequencer runs only in the first | |

The Verilator route needs a top level with one input vector and one output vector, because the library generator reorders ports. A `reset` costs about 0.5 s, so three reads cost three transients.

## 4. Fix

The channel decks co-simulate the Verilator build of the same RTL (rtl/sequencer_vector.sv around rtl/sequencer.sv, built by rtl/sequencer.mk into build/sequencer_vector.so), so the transfer bench runs its three temperatures in one deck. Each `tran` starts the model again from reset, and valid rises in each of the three reads of that bench. The Icarus testbenches of the sequencer are unchanged.

## 5. Time step

A transient written as `tran 1n 32u` limits the step to 1 ns, and the wrapper alone then took 52 s. With `tran 100n 32u` the digital events and the buffer edges still set the steps they need, and the same run took 7.2 s.
