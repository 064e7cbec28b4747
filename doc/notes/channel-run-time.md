# Run time of the channel benches

## 1. What failed

The full CI run on a clean clone took 244.6 CPU minutes (46.4 minutes on 8 cores), above the aim of about 180, so that a 2-core machine would have needed close to the 120 minute CI limit. The channel benches took nearly all of it: the offset bench's 31 reads about 91 CPU minutes, transfer 54, wakeup 44, and the wakeup run at slow_cold alone 28.

## 2. Cause

One offset read at tt took 175 s of analysis, of which 138 s went to loading the devices (766 MOS, 8 npn13G2), 23 s to factoring the matrix with Sparse 1.3 and 6 s to solving it (`rusage all`), over 25,550 Newton iterations at 8,606 time points, 1,395 of them rejected. Three quarters of the accepted points lie within 10 ns after a clock edge, where each breakpoint of the clock source restarts the time step at 0.2 ns. ngspice also cuts the truncation error tolerance (trtol) from 7 to 1 for the whole circuit because of the d_cosim instance ("Reducing trtol to 1 for xspice 'A' devices" in each log).

## 3. Attempts

The table gives one offset read at tt for each setting, three runs side by side on an otherwise idle machine unless marked.

| Settings | Time | Output | Robust |
|---|---|---|---|
| Sparse 1.3, trtol 1, reltol 1e-4 (before) | 182.5 s | 2.713 uV | yes, every CI run |
| KLU, trtol 1, reltol 1e-4 | 150.9 s | 2.833 uV | taken |
| KLU, trtol 7 (`xtrtol`), reltol 1e-4 | 111.0 s | 2.539 uV | no |
| KLU, trtol 3, reltol 1e-4 | 103 s, beside other runs | 2.276 uV | no |
| Sparse 1.3, trtol 7, reltol 1e-3 | 95 s, alone | 2.707 uV | no |

The output moves by a few tenths of a microvolt between settings, a hundredth of a microvolt once referred to one dVbe, against the 50 uV residual offset limit. Every looser truncation or reltol setting stopped some run with "timestep too small", mostly in an npn13G2 at zero current or in a -40 C read: with trtol 7 and reltol 1e-3, six of the eight channel runs of the mismatch run, the supply bench at fast_hot and the power-down bench at fast_hot and 3.0 V; with trtol 7 alone, the four -40 C test runs of the mismatch run and the supply bench; with trtol 3, the supply bench. A clock made by a behavioural source without breakpoints cut the accepted points from 7,206 to 4,596 but only the run time by 11 %, since the points at the phase changes remain, and it would have let each clock edge fall on the simulator's time points, so it was not kept.

## 4. Fix

benches/channel.inc selects the KLU solver for the channel benches, and trtol and reltol stay as they were. The supply bench keeps Sparse 1.3, as the bench that stopped under every looser setting. The CPU time of the whole CI run with this setting is recorded in the README's section on run time.
