# Slope before trim, attempt 3

## 1. Idea

With the low-density case ruled out (attempt 2), the opposite direction was run: four times the current, 8 and 136 uA a side, where the series resistance and self-heating terms grow. If these terms had the opposite sign to nf(T), some density would cancel the excess.

## 2. Run

The npn bench (benches/npn.sp with its post script) is run with every current multiplied by four, 8 and 136 uA a side, from -40 to 85 C in 1 C steps. `make -f characterisation/characterisation.mk characterisation` makes the table, through signoff's `--at ilow=8u --at ihigh=136u` on the characterisation configuration, one corner at a time. Its schematic figures are those of the first run, which was made from a scratch copy of the bench:

| Corner | Slope of 20 dVbe | dVbe at 27 C |
|---|---|---|
| tt | 5.244 mV/K | 75.94 mV |
| slow_cold | 5.238 mV/K | 76.20 mV |
| fast_hot | 5.251 mV/K | 75.69 mV |

## 3. Result

The slope rises by up to 0.01 mV/K, so the current terms add to the nf(T) excess at every density. Over a 16:1 range of current the slope stays between 5.238 and 5.251 mV/K, 7.3 to 7.5 % above 4.883 mV/K against a 2 % window. Within 17:1, four samples and 5:1 the slope is set by the model's tnf, which no design choice of the channel reaches, so the row is out of reach on this kit. The three records are this note and attempts 1 and 2; the row stays printed as unmet with its best figure, 5.241 mV/K at tt (attempt 2).
