# Error of the reference read

## 1. What failed

The reference read row holds the output R of a reference read within 0.1 mV of -2 (COFF/CF) Vref at every corner. The wakeup bench's second read gave R 545.3, 543.5 and 545.0 uV less negative than that at tt, slow_cold and fast_hot (CI run of commit 6aa7ae2, schematic channel with the extracted array and npn pair), so the row is missed by a factor of 5.5.

## 2. What was run

Scratch decks made from the wakeup bench's deck at commit 63397da, each one reference read alone (enable at 2 us, ref_read high at the start of the read, R averaged from 35.45 to 35.95 us, as the bench averages the last 0.5 us of a read), run one at a time outside the project:

| Case | Corner | R + 0.6 Vref |
|---|---|---|
| channel as built, bandgap at code 32 | tt | 544.6 uV |
| ideal 1.200 V in place of the bandgap | tt | 544.1 uV |
| ideal 1.200 V | slow_cold | 541.3 uV |
| ideal 1.200 V | fast_hot | 546.8 uV |
| ideal 0.600 V | tt | 253.4 uV |
| ideal 1.200 V, npn13G2 self-heating off | tt | 544.1 uV |
| ideal 1.200 V, the two 5.3 pF output loads taken off | tt | 438.3 uV |

The ideal-reference cases replace an analog block by an ideal source, which no bench of the project does; they served only to take the error apart.

## 3. What it shows

- The bandgap does not carry it: an ideal 1.200 V gives the same error within 0.5 uV.
- It is nearly proportional to Vref: 484.5 uV per volt of Vref and -37 uV at zero, from the 1.2 V and 0.6 V cases at tt. That is an effective COFF/CF about 0.081 % below 0.3.
- It is the same within 1 % at the three corners, while the amplifier's DC gain moves from 88.2 to 91.2 dB between them (`make characterisation`), so the amplifier's finite gain alone does not set it. Nor does a fixed wire load against the unit capacitors: the caps bench gives CF 4.425 pF at slow_cold and 3.627 pF at fast_hot, so such a ratio would move by a fifth between them. The ratios of the units themselves are exact (caps bench, 0.3 and 5).
- The output loads carry about a fifth of it (106 uV).
- Along the read at tt with the ideal 1.2 V reference, the output settled at -719.790 mV by the end of transfer 1 (0.21 mV short of -720.000 mV); the summing nodes then stood 22 uV apart, 90.3 dB below the output. The switch events after it moved the output by -0.135 mV (transfer 1 switches open), +0.085 mV (chopper), +0.07 mV net over transfer 2, +0.225 mV (transfer 2 switches open) and +0.087 mV (chopper), to -719.456 mV at the end.

## 4. Status

Not fixed. The error sits in the amplifier and the charge that its switches and chopper leave on the summing nodes and outputs, the part that the amplifier rework and the drawn capacitor network and amplifier will change; it is the same at every corner, so in the production trim it moves Vref by about 0.9 mV (0.05 C at -40 C) and in paired use it is a constant that the paired readout constants take in. The row stays in the pending list with this reason.
