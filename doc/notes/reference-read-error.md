# Error of the reference read

## 1. What failed

The reference read row holds the output R of a reference read within 0.1 mV of -2 (COFF/CF) Vref at every corner. The wakeup bench's second read gave R 545.3, 543.5 and 545.0 uV less negative than that at tt, slow_cold and fast_hot (CI run of commit 6aa7ae2, schematic channel with the extracted array and npn pair), and 545.6, 543.8 and 545.7 uV in the CI run of commit 13275ef, so the row is missed by a factor of 5.5.

## 2. What was run

Scratch decks made from the wakeup bench's deck at commit 63397da, each one reference read alone (enable at 2 us, ref_read high at the start of the read, R averaged from 35.45 to 35.95 us, as the bench averages the last 0.5 us of a read), run outside the project:

| Case | Corner | R + 0.6 Vref |
|---|---|---|
| channel as built, bandgap at code 32 | tt | 544.6 uV |
| ideal 1.200 V in place of the bandgap | tt | 544.1 uV |
| ideal 1.200 V | slow_cold | 541.3 uV |
| ideal 1.200 V | fast_hot | 546.8 uV |
| ideal 0.600 V | tt | 253.4 uV |
| ideal 1.200 V, npn13G2 self-heating off | tt | 544.1 uV |
| ideal 1.200 V, the two 5.3 pF output loads taken off | tt | 438.3 uV |
| ideal 1.200 V, output loads doubled to 10.6 pF | tt | 562.6 uV |
| ideal 1.200 V, the amplifier's Miller capacitors doubled to 3.0 pF | tt | 721.6 uV |

The ideal-reference cases replace an analog block by an ideal source, which no bench of the project does; they served only to take the error apart.

## 3. What it shows

- The bandgap does not carry it: an ideal 1.200 V gives the same error within 0.5 uV.
- It is nearly proportional to Vref: 484.5 uV per volt of Vref and -37 uV at zero, from the 1.2 V and 0.6 V cases at tt. That is an effective COFF/CF about 0.081 % below 0.3.
- It is the same within 1 % at the three corners, while the amplifier's DC gain moves from 88.2 to 91.2 dB between them (`make characterisation`), so the amplifier's finite gain alone does not set it. Nor does a fixed wire load against the unit capacitors: the caps bench gives CF 4.425 pF at slow_cold and 3.627 pF at fast_hot, so such a ratio would move by a fifth between them. The ratios of the units themselves are exact (caps bench, 0.3 and 5). What is left are ratios between kit MIM capacitors: besides CIN, COFF and CF, the only ones on the signal path are the two output loads of the bench (5.3 pF) and the amplifier's Miller capacitors (1.5 pF).
- The output loads carry about a fifth of it (106 uV without them, 18.5 uV more with twice the load), and the amplifier's Miller capacitors move it most: twice their size adds 178 uV. Doubling them also changes the amplifier's dynamics, so this case says where to look, not a design.
- At slow_cold, tt and fast_hot with the ideal 1.2 V reference the summing nodes stood 19.2, 22 and 27.6 uV apart in the transfers, as the amplifier's gain gives, and the output at the end of transfer 1 was 0.156, 0.21 and 0.30 mV short, but the final outputs were -719.459, -719.456 and -719.453 mV. The steps between them differ by corner and make up the difference, so what is left at the end of the read does not follow the amplifier's gain.
- Along the read at tt with the ideal 1.2 V reference, the output settled at -719.790 mV by the end of transfer 1 (0.21 mV short of -720.000 mV); the summing nodes then stood 22 uV apart, 90.3 dB below the output. The switch events after it moved the output by -0.135 mV (transfer 1 switches open), +0.085 mV (chopper), +0.07 mV net over transfer 2, +0.225 mV (transfer 2 switches open) and +0.087 mV (chopper), to -719.456 mV at the end.

## 4. With the drawn network and amplifier

The wakeup bench at tt was run with each of the two new layouts in turn (`signoff sim signoff/tempsense.toml wakeup --corner tt` on scratch copies of the tree, the amplifier reworked for noise unless the table says otherwise). The table gives the error of the second read.

| Network | Amplifier | Error |
|---|---|---|
| schematic, no wire loads | schematic | 563 uV |
| extracted, first bus order | schematic, before the noise rework | 5,853 uV |
| extracted, first bus order | schematic | 5,852 uV |
| extracted, off lines apart from the summing nodes | extracted | 1,071 uV |
| as above, with the output-plate pull-downs | schematic | 533 uV |
| as above, with the output-plate pull-downs | extracted | 1,082 uV |

In the first drawing of the network the Metal2 bus of sump ran beside that of off_b on the p side, and sumn beside off on the n side, 3.4 fF each. In a reference read off falls once, in transfer 1, and is not switched back, so the two summing nodes took opposite charges of about 11 fC, 5.5 mV at the output. In a temperature read off switches back in transfer 2 and the two charges cancel. The network now has the vcm bus between the off lines and the summing nodes, and each summing node couples to the control lines of both polarities alike.

The drawn amplifier adds about 0.55 mV to the schematic one. Its summing-node couplings are balanced within 0.05 fF between chop and chop_b and between the two sides, so the excess was not traced to one coupling.

## 5. Status

Not fixed. The runs point to the amplifier and to the charge that the transfer switches and the chopper leave on the summing nodes and outputs when they open or toggle; they were not taken further apart. With both blocks drawn the error is about 1.08 mV at tt, and a production trim that aims R at -0.720 V sets Vref about 1.8 mV high for it, 0.09 C at -40 C at the sensitivity that the datasheet gives for a constant Vref error. The row stays in the pending list with this reason.
