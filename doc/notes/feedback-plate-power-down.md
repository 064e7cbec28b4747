# Feedback plates in a short power-down

## 1. What failed

With the drawn network extracted in the channel, the wakeup bench at tt gave a lowest npn node voltage of -0.17 V against the -0.1 V row. With the network's schematic it had been -0.066 V, at the first power-up. The minimum came at the restart after the bench's 150 ns enable pulse (36.81 us), not at the first power-up.

## 2. Cause

Nothing held the output plates of CF (cfp, cfn) in power-down, and through the short power-down they kept about 1.08 V from the read before, with the summing nodes beside them. At the restart the auto-zero switches took the output plates to vcm, which was still near 0 V, and the summing nodes followed through CF within a few nanoseconds. The extracted network couples each summing node to the CIN top plates (86 fF to its own side, 33 fF to the other) and each npn node to the output plates (57 and 43 fF). The npn nodes, just released by their ties and not yet carrying the array's current, followed to -0.17 V. The schematic network had none of these couplings.

## 3. Fix

Each output plate has its own current-limited pull-down to vss in power-down (XFDP and XFDN, 0.5 um by 1 um, drawn in the switch row like the input-plate pull-downs). Both plates of CF then start every power-up near 0 V and rise with vcm. The lowest npn node in the wakeup bench at tt is now -0.049 V (scratch run before the CI run of the change). The pull-downs are off in a read, where the plates are driven by the amplifier outputs or vcm.
