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
