# Slope before trim, attempt 2

## 1. Idea

The first attempt put the excess slope down to the npn13G2 model's nf(T) and, at the 34 uA state, to its series resistance, reverse Early effect and self-heating. If the last three mattered, a lower current density would move the slope towards 4.883 mV/K while keeping 17:1, four samples and 5:1.

## 2. Run

The npn bench (benches/npn.sp with its post script) is run with every current divided by four, 0.5 and 8.5 uA a side (0.125 uA a device in the low state), from -40 to 85 C in 1 C steps. `make -f characterisation/characterisation.mk characterisation` makes the table, through signoff's `--at ilow=0.5u --at ihigh=8.5u` on the characterisation configuration, one corner at a time. Its schematic figures are those of the first run, which was made from a scratch copy of the bench:

| Corner | Slope of 20 dVbe | dVbe at 27 C | Vbe low at 27 C |
|---|---|---|---|
| tt | 5.241 mV/K | 75.05 mV | 0.610 V |
| slow_cold | 5.241 mV/K | 75.07 mV | 0.618 V |
| fast_hot | 5.241 mV/K | 75.03 mV | 0.604 V |

## 3. Result

The slope moved by 0.001 mV/K against 5.242 mV/K at 2 and 34 uA, so the current-dependent terms are not what sets it. nf(T) = nf (1 + tnf (T - Tnom)) gives d(nf T)/dT = nf (1 + tnf (2T - Tnom)), 1.064 times the ideal at 300 K, so 5.19 mV/K from nf(T) alone, 6.3 % above the row's 4.883 mV/K. The low state also fell to 0.61 V, below the model's fitted range. The row stays unmet.
