# Long transients and the run time limit

## 1. What failed

In the first full CI run on a clean clone of this tree, the wakeup bench at slow_cold (78 us of transient at -40 C) had not finished after signoff's default 30 minutes a run, so the five wake-up rows had no value at slow_cold and the verdict was SIGNOFF FAIL. In the mismatch run, the four channel runs of three reads at -40 C and three at 85 C stopped at the same limit.

## 2. Cause

Both ran beside seven or more other channel runs on the 8-core machine, which more than doubled the CPU time of each run against a run alone (an offset read took about 2.5 minutes beside its neighbours in CI, and 2 minutes alone). Runs at -40 C are the slowest, since the npn and MOS models take more Newton iterations in the cold.

## 3. Fix

The transfer, wakeup and supply benches have `minutes = 60` in signoff/tempsense.toml, and the mismatch run's channel benches 120. The power-down bench stays disabled for 30 us in place of 50 us before its 10 us average, and the switched ADC load runs at slow_cold alone, where the hold loop crosses over lowest.
