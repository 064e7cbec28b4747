# Amplifier noise, attempts 1 to 3

## 1. Starting point

The noise estimate of a read (noise bench, .noise in the auto-zero, transfer and hold states, summed across both sides with vref) was 0.087, 0.074 and 0.098 C rms at tt, slow_cold and fast_hot against the 0.05 C stretch row (CI run of commit 13275ef). The amplifier's own output noise in transfer, 238 uV at tt, was the largest term. Its first stage ran on an 8 uA tail (gm about 48 uS) with 1.5 pF Miller capacitors.

In a Miller-compensated loop the integrated output noise does not depend on gm. The input noise density falls as 1/gm while the closed-loop bandwidth rises as gm/Cc, so the output noise of a transfer is about 2 kT gamma (1 + gm3/gm1) / (beta Cc), with beta about 0.16. Only a larger Cc, or loads that add less noise against the pair, lowers it. gm must grow with Cc to keep the unity-gain frequency near 5 MHz for settling and the margins.

## 2. Attempts

Each attempt was run with the noise and stability benches at tt, slow_cold and fast_hot (`signoff sim signoff/tempsense.toml noise --corner C`), on the schematic amplifier and network with neither block's estimated wire loads, beside the drawn array and npn pair. With the old amplifier under the same conditions the estimate at tt was 0.0875 C.

| Attempt | First stage | Miller | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| 1 | 24 uA tail, pair 60u/1u, loads 13u/4u | 4.5 pF | 0.0731 C | 0.0614 C | 0.0822 C |
| 2 | 32 uA tail, pair 80u/1u, loads 17u/4u | 6 pF | 0.0713 C | 0.0598 C | 0.0802 C |
| 3 | as 1, loads 6.5u/8u (CMFB diodes 2u/8u) | 4.5 pF | 0.0718 C | 0.0602 C | 0.0807 C |

Attempt 2 went into the channel first. In the CI run of its commit (b864011) the ADC acquisition row failed at slow_cold with 0.265 C against 0.05 C (adc_load bench), where the old amplifier gave 0.0054 C. The first acquisition charges both 2 pF sampling capacitors from vss, and with 6 pF of Miller capacitance the output swung by up to 0.3 V differentially and had not settled within the 0.5 us. A scratch run of the same bench with attempt 1 gave 0.032 C.

The amplifier that is kept has attempt 2's first stage (32 uA, pair 80u/1u, loads 17u/4u) with 4.5 pF Miller capacitors, so the unity-gain frequency rises by a third. With the drawn network and amplifier its ADC acquisition error at slow_cold is 0.012 C, its noise estimate 0.0738, 0.0617 and 0.0831 C at tt, slow_cold and fast_hot, and its margins at tt 68.7 deg in auto-zero, 110.2 deg in transfer, 81.1 deg in hold and 68.8 deg in the CMFB loop (scratch runs before the CI run). It adds 24 uA to the active current. With it the stability bench first read 441 deg in hold: below 1 kHz the bench's 1 GOhm DC paths and CF give the hold loop a sharp resonance near 60 Hz, whose phase now turned up instead of down, and the unwrapping carried the extra turn to the crossover. The bench now sweeps every loop from 1 kHz, where each loop gain is above 40 dB, and every other margin read the same as before.

The first version of attempt 1, with loads of ng = 1, found no auto-zero point in either loop bench. Every node went to NaN in the first Newton iteration, through every stepping. The same loads as two fingers converged, and the loop benches now also start the amplifier's inner nodes near their tt values.

## 3. Result

The terms that the amplifier does not set are the npn-node noise sampled onto CIN (27.8 uV across both sides, five times that at the output in each of two transfers) and the bandgap's vref (140 uV, 1.2 times that at the output). At tt they alone give 258 uV, 0.049 C, so the row leaves the amplifier's three terms about 40 uV rms between them, against about 250 uV with attempt 2. The transfer term also carries the npn-node noise through CIN, which is why it fell by only a third while the amplifier's share fell by about half.

The row is out of reach by reworking the amplifier. Meeting it would need a larger CIN and CF (the same ratios, more area and a slower front end) and a filtered or quieter vref. It stays printed as unmet. The best figure of the three attempts is attempt 2's, and the design kept trades a little of it for the ADC acquisition row.
