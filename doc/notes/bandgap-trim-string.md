# Bandgap trim string and the core loop

## 1. What failed

The first core placed the trim string in the Q2 branch, between XMP2 and the top of R1, where the loop itself sets the current. The selected tap drove the 8.4 pF filter capacitor through the selector and the filter resistor. Above about 80 kHz that capacitor took part of the R1 current, so the core loop saw a pole at 80 kHz and a zero near 200 kHz. With an 8 pF compensation capacitor the loop crossed over at 175 kHz with 41 deg of margin (tt, 27 C), and a smaller capacitor only moved the crossing into the next poles (7.3 deg at 0.92 MHz). The start-up transient rang for about 6 us.

## 2. Cause

Any current that leaves the string below the loop's sensing point changes what the amplifier compares. A filter of any useful bandwidth must draw that current, and a filter resistor large enough to hide it (about 1 MOhm) leaves a capacitor so small that its kT/C noise alone would be about 60 uV.

## 3. Fix

The string now sits in the Q1 branch, between XMP1 and Q1, outside the path that the amplifier senses. The core loop crosses over at 0.32 to 0.47 MHz with 63 to 69 deg of margin at the three corners (bandgap bench). The string current is then set by the mirror ratio and not by the loop, so a relative noise difference between XMP1 and XMP2 reaches the tap about 0.5 V times over. A 0.2 V source resistor under every mirror device keeps that term below the R1 and amplifier noise.

The string and its selector were later replaced by a current DAC in the same branch (design note "Bandgap trim by a current DAC"); what is said above of the branch still holds.
