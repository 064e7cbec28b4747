# Slope before trim, attempt 1

## 1. Analysis

The slope row asks for 20 (k/q) ln 17 = 4.883 mV/K within 2 %. The kit's npn13G2 model has nf = 1.018 with a temperature coefficient tnf = 1.5e-4 /K, a reverse Early voltage of 5.3 V, re of 28.5 Ohm at Nx = 1 and self-heating. nf alone raises dVbe by 1.8 % at 27 C, its temperature coefficient adds a term that grows with temperature, and the Early and series-resistance terms act on the 34 uA state. From -40 to 85 C the model predicts 5.19 mV/K from nf(T) alone and about 5.24 mV/K with the other terms, 6 to 7 % above the ideal slope. The ratio (17:1), the number of samples (four) and the capacitor gain (5:1) are fixed by the specification, so no choice within it brings the slope into the window. A 4.7:1 capacitor ratio would meet it, which departs from the specification's 5:1.

## 2. Measurement

| Run | Figure | Value |
|---|---|---|
| npn bench at tt (`signoff sim signoff/tempsense.toml npn --corner tt`), schematic | slope_20dvbe_mv_per_k | 5.242 mV/K |
| transfer bench at tt, schematic | slope_mv_per_k | 5.245 mV/K |
| transfer bench at slow_cold, schematic | slope_mv_per_k | 5.243 mV/K |
| transfer bench at fast_hot, schematic | slope_mv_per_k | 5.245 mV/K |

The npn bench confirms the prediction within 0.1 %, and the channel adds no measurable slope of its own. The row stays unmet and pending.
