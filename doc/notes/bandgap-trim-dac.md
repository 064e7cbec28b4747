# Bandgap trim by a current DAC

## 1. What failed

The first bandgap trimmed Vref with a 63-segment rppd string in the Q1 branch and a binary tree of 126 hv NMOS that took one of its 64 taps to the buffer's filter. It met every row of its bench, but it had 160 MOS, 72 npn13G2 and about 75 rppd, and it is simulated inside every channel read. One transfer read at tt with it (and the six shifters of the trim code) took 180 s of CPU against 101 s without them, which the CI run could not afford. Measured here per device and Newton iteration, an hv MOS costs about 4.6 us, an npn13G2 2.7 us and an rppd 0.8 us, so the selector alone cost about 17 s a read.

## 2. Fix

- Bits 1 to 5 are PMOS sources on the core mirror's gate, sized 0.5 to 8 mirror units with the mirror's 0.2 V across their source resistors. An hv NMOS pair steers each bit either through the 5.1 kOhm trim resistor XRD or straight into the node below it, so Q1 carries the same current at every code and each switch sits in series with a current source.
- Bit 0 is a 98 Ohm resistor in the Q1 path that one wide switch shorts.
- The buffer's filter takes the top of XRD, a gate only, so no switch resistance reaches Vref. A step is about 1.2 mV at Vref, and it stays PTAT, as the string's was.
- Q1 and Q2 went from 8 and 64 devices to 4 and 32. The density ratio is about 31, and 30 mismatch samples at tt still land on codes 18 to 47.
- The cell now has 49 MOS, 36 npn13G2 and 17 rppd, and its bench takes about a quarter of the CPU time.

The kit's rppd carries about 2 % more current per unit width at w = 4 um than at w = 0.5 um, which first left the MSB 2.4 % light. The source resistor lengths are corrected for it, and every bit is within 0.5 % of binary at tt.

## 3. Left open

Under 30 mismatch samples at tt the Vref drift at each sample's trim code strays up to 1.33 mV from the nominal curve (1.40 mV with the string), against the 0.5 mV that the error budget allots to drift left after the trim. The core amplifier's offset, which a PTAT step cannot cancel in full, is the likely cause; it was not run apart. The datasheet gives the error with the trimmed Vref alone and paired with a reference read, which removes the drift.
