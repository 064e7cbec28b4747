# Bandgap start-up

## 1. What failed

Three start-up circuits were tried before the present one, all on the bench transient at tt from an all-zero state.

1. A weak pull-up on a start node, released by a copy of the mirror current, pulled the mirror gate down through an NMOS. The start node fell as soon as the mirror conducted at all, long before the amplifier had an output. The amplifier then slewed its 8 pF compensation capacitor with a tail current of a few hundred nA, and Vref took 14 us to start.
2. The same pull-down, released once the amplifier output reached the gate threshold of the mirror drive, injected more current than the operating point needs. The amplifier then saw the high-current side above the other and held its output at ground, so the release never came and Vref settled at 1.82 V.
3. With the core starting in 3 us, the buffer output still had to slew 2.2 V across its compensation capacitor on 1.6 uA, which took 9 us at slow_cold and left t_start at 15.4 us.

## 2. Fix

The start node now drives a follower (XSU3) that lifts core_gate up to the release point of XSU2, four times the width of the mirror drive XMN. core_gate reaches the operating region within 0.3 us, and the amplifier takes over above it, where XSU2 holds the start node at about 30 mV. A second follower (XSU6) lifts the buffer output in the same way until Vref passes about 0.7 V. The bandgap bench gives t_start of 9.9, 12.0 and 7.9 us at tt, slow_cold and fast_hot, from zero and after a power-down alike.
