# Model against transistors, first cut

## 1. What failed

The first cut of the real-number model took its unit currents from the array alone on an ideal 2 uA reference, as the mismatch bench does, and its Vbe(I) from the npn bench's two currents as a pure logarithm. At tt its outputs were 0.86 mV below the transistor channel's at 27 C and 1.42 mV below at 85 C (model bench, `signoff sim` at tt on the working tree before the fix). Read through the transistors' own 27 C gain trim, the model was 0.265 C away at 85 C.

A second fault appeared in the same bench. The array deck, with the npn pair as its load, found no operating point at slow_cold: the npn13G2 self-heating node stalled at -40 C ("Transient op failed, timestep too small", trouble with `xnpn.x0`), the case of the design note "Operating point of the loop benches".

## 2. Cause

A transient of the channel read at 27 C, with the npn nodes saved, gave a dVbe of 75.237 mV on both sides against 75.223 mV in the npn bench, and a low-state Vbe of 0.6486 V against 0.6470 V. The channel's units carry 2.12 uA from the bias block, not 2.00 uA, and the npn's series resistance (about 7.4 Ohm a side) adds re (Ihigh - Ilow) to every step, so a 6 % higher current adds 14 uV a step, 0.28 mV at the output. The rest of the difference (about 0.5 mV at 27 C) is charge injection of the switches and the chopper, which the model does not carry.

## 3. Fix

- The model's array deck runs the array on its bias block, with the amplifier's input diode and the vcm decoupling as loads, so the unit currents and their temperature coefficient are the channel's.
- A second npn deck runs the same 17:1 ratio at 1.25 times the current. The difference of the two dVbe sweeps gives re(T), and Vbe(I) = Vbe(Ilow) + n (kT/q) ln(I/Ilow) + re (I - Ilow).
- The array deck holds the npn nodes with sources at 0.647 and 0.722 V, so no npn13G2 is in its operating point. The units' output conductance is small enough (-5e-5 /V) that the node voltages barely matter.

With these, the model bench in the CI run of commit 1646aff gave 0.043, 0.059 and 0.056 C of agreement after each side's own 27 C trim at tt, slow_cold and fast_hot, and -0.120, -0.067 and -0.192 C of difference through the transistors' trim gain.
