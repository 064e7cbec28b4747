# CPU time of a channel read

## 1. What failed

A clean-clone CI run of commit 8f86900 took 30.2 min wall and 175 CPU-min, against the 180 CPU-min that a 2-core machine can give inside the CI limit. The model bench read the channel three times at each corner although the transfer bench already did, and its planted fault read it once more at every corner, about 35 CPU-min between them. A bandgap in every read and six more level shifters had no room left.

## 2. Where the time of one read goes

One read of the transfer bench at tt (33 us from power-on, the deck and netlist that signoff wrote for commit 8f86900, run alone with `rusage all`) took 108.1 s:

| Part | Time |
|---|---|
| device evaluation (matrix load) | 91.3 s |
| matrix factor (KLU) | 7.4 s |
| matrix solve | 2.3 s |
| truncation error | 2.5 s |
| netlist parsing and expansion | 2.1 s |

The run took 29,244 Newton iterations at 9,756 time points, 1,680 of them rejected by the truncation error test. Device evaluation is 85 % of the time, and the 26 level shifters (16 hv MOS each) with their 27 kit buffers (4 lv MOS each) hold 524 of the 766 MOS. Saved vectors are already three (outp, outn, valid), and the solver is already KLU (design note "Run time of the channel benches").

## 3. Attempts

Each attempt is one read at tt on the same deck, run beside two or three other simulations, so times carry a few per cent of noise.

| Change | Time | Output at 32 to 33 us | Kept |
|---|---|---|---|
| none | 108.1 s | 65.25599 mV | |
| extracted array without its 23 shorted dummy units | 100.8 s | 65.25599 mV | yes |
| the same, and trtol 7 for the XSPICE devices (`xtrtol=7`) | 77.2 s | 65.25581 mV | no |
| the same as the second line, and itl4 = 40 | 106.1 s | 65.25599 mV | no |

The dummies carry no current, and the read's iterations, time points and output did not change without them (LVS drops them too). A looser truncation tolerance cut a quarter of the time and moved the output by 0.2 uV, but the offset bench with it at tt lost 5 of its 30 mismatch samples to "timestep too small" in an npn13G2, as the looser settings of the earlier note did elsewhere. itl4 changed nothing, since the rejected points fail the truncation test, not Newton.

## 4. Fix

- The transfer bench is a command bench. It takes the trim code from the bandgap alone at 27 C, reads the channel once at each of -40, 27 and 85 C side by side with the model's block benches, and gives the model agreement from those reads.
- The model bench runs the block benches, the fit and the 1 C sweep with no channel read, so its planted fault runs in seconds.
- The channel simulates the extracted array less its shorted dummies (`build/extracted/array_active.spice`, made by `layout/active_devices.py`).
- Each channel read now also carries the bandgap and six more level shifters. The CPU time of the whole CI run with all of this is recorded in the README's section on run time.

## 5. Result

A clean-clone CI run of commit 6aa7ae2, with `make mismatch` and `make crossings` running beside it, took 47.2 min wall and 182.6 CPU-min. The bench restructure took out the model bench's reads, but a read with the bandgap and the six shifters of the trim code costs 160 s of CPU against 102 s without them, although the two add only 169 MOS to 743 and 36 npn13G2; a read with either one alone cost about 150 s, so the cost does not add up per device and was not run apart further. The 150 CPU-min aim is missed and stands in the pending list.

## 6. Second pass, with the bandgap in every read

A second clean-clone run, of commit 71aedd9 with nothing beside it, took 218.9 CPU-min. Its offset bench (30 reads) took about 46 % of the channel benches' run time, the transfer bench 24 %, wakeup 9 % and power-down 6 % (sums of each run's time in its log folder).

Where the time goes. A read at tt run under `perf record` spent 57 % of its samples in the PSP model (`psp103.osdi`), 15 % in the maths library that the model calls, and 22 % in ngspice itself (VBIC, KLU, XSPICE). The PSP share follows the MOS count, and 480 of the channel's about 880 MOS sit in the 32 level shifters.

Timing on this machine moves by up to a fifth between runs of the same deck at different hours, so every comparison below ran side by side, started together.

| Read at tt (deck of the transfer bench) | CPU | Newton iterations |
|---|---|---|
| first 12 us: channel as built | 49.7 s | 9,171 |
| first 12 us: ideal 1.2 V in place of the bandgap, trim shifters as built | 44.8 s | 8,556 |
| first 12 us: bandgap as built, trim code lines from ideal sources | 47.8 s | 9,134 |
| first 12 us: neither | 36.9 s | 8,564 |
| whole read, channel as built | 193.3 s | 29,750 |
| whole read, truncation tolerance 3 (`xtrtol=3`) | 158.9 s | 25,052 |
| whole read, channel as built | 168.7 s | 29,750 |
| whole read, the same with huge pages (`GLIBC_TUNABLES=glibc.malloc.hugetlb=1`) | 157.6 s | 29,750 |
| whole read, `xtrtol=3` and huge pages | 123.1 s | 25,052 |
| whole read, `xtrtol=5` and huge pages | 118.8 s | 22,963 |
| whole read, `xtrtol=7` | stopped at 4.34 us | |
| whole read, `xtrtol=7`, npn13G2 self-heating off | stopped at 4.34 us | |

The cases with ideal sources break the project's rule against ideal parts between blocks and served only to find the cost: the six trim shifters added 21 % to the first 12 us and the bandgap 30 %, both together 35 %, more than their device count gives; neither can leave the channel. At 4.34 us the array's current reaches the npn pair, and with a truncation tolerance of 7 Newton's iterations in the pair's first npn13G2 found no solution at any time step, with the self-heating on or off; a read with reltol 1e-3 and the tolerance at 1 stopped at the same time in one of the bandgap's npn13G2. The output of the read (65.00 mV) was the same within one unit of the sixth digit that the bench writes in every case that ran.

Kept:

- `xtrtol=3` in benches/channel.inc for every channel bench but the supply bench, which keeps 1 as it stopped at 3 before. All 30 offset samples ran with it at tt and each output moved by at most 0.18 uV (row figure 14.90 uV against 14.9 uV); the wakeup bench at tt, the power-down bench at fast_hot and the ADC load bench at slow_cold ran and moved no figure by more than a tenth of its margin (reference read 545.56 against 545.30 uV, power-down 0.19299 against 0.19299 uA, ADC acquisition 0.0054 against 0.0044 C of 0.05 C). 5 was about 4 % faster again and was not taken, to keep a margin from the tolerance that fails.
- Huge pages for the simulators' heaps, through `GLIBC_TUNABLES` in the Makefile, where the kernel gives them on request. The results are the same; the gain was 7 % in the one pair of runs above.
- The Makefile's recipes that pipe a run through `tee` now fail when the run fails; `make mismatch` had reported success on a run that lost a sample.

Result: the clean-clone CI run of commit 13275ef, with nothing beside it, took 26.1 min wall and 149.8 CPU-min (8,928.7 s user, 58.4 s system), inside the 150 CPU-min aim by 0.2 min; every row's figure stayed within 0.5 % of the run of 6aa7ae2 but for the ADC load and valid-settling rows, which moved by less than a tenth of their margins. A second clean-clone run, of commit 5acd524 (documents and the Makefile's mismatch target changed since), took 22.0 min wall and 126.8 CPU-min (7,565.6 s user, 44.5 s system) with the same figure for every row. The two runs of nearly one tree differ by a sixth, as runs on this machine do, so the aim holds with a margin of 0.2 to 23 CPU-min.
