# Operating point of the loop benches

## 1. What failed

Once the stability and noise benches took iamp and vcm from the bias block, drove the npn pair from the array and simulated the drawn pair, their operating points failed at one corner or another. The log printed "The temperature limiting function received NaN" in the first iteration, then dynamic gmin stepping, true gmin stepping, source stepping and ngspice's transient operating point all failed, with every node at NaN. One log added "singular matrix: check node q.xnpn.x20.qnpn13g2#collCI", an inner node of one of the 16 dummy devices of the drawn pair. Nodesets on the npn nodes (fixed, taken from the temperature, or taken from a power-up transient), 100 MOhm pull-ups on the npn nodes and a 1 TOhm shunt on every node each moved the failure to other corners.

## 2. Cause

Two things. A dummy npn13G2 with every terminal on vss carries no current, and its inner nodes are left without conductance, so the matrix is singular at some corners (the kit notes say that the model's self-heating node stalls at zero current). And the first Newton iteration, from any start, evaluates the npn13G2 where its self-heating node goes to NaN, after which no stepping recovers. A single dummy beside a biased device printed the NaN message at tt in a scratch deck but converged; the failures needed the whole loop network.

## 3. Fix

The channel simulates the drawn pair through its own extracted netlist, which is Magic's extraction less the 16 dummies with every terminal on one net (layout/active_devices.py, `extracted` key of the npn_pair cell in signoff/tempsense.toml). The dummies stay drawn, and LVS drops them in any case. In the loop netlist shared by both benches (benches/loop.inc), 100 MOhm from vdd to each npn node keeps a current in the pair before the array starts (1.5 % of the 2 uA low state), and the npn nodes start at the Vbe of the run's temperature (0.65 V less 2 mV/K from 27 C). Below 0 C the operating point comes from a 40 us transient from zero alone (`optran 0 0 0 10n 40u 0` after each reset), because Newton's iterations from any start met the NaN there; above 0 C the transient operating point met it instead, so the ordinary one is kept. With these, both benches converged at tt, slow_cold, fast_hot and slow_hot.

At the fs crossing at 85 C (`make crossings`) the auto-zero state of the stability bench met the NaN again in Newton's first iteration, and every stepping after it failed, while its transfer and hold states converged. The stability bench now takes the auto-zero point from the same 40 us transient at every temperature. In auto-zero every node has a DC path, so the transient settles to the DC point: at tt the auto-zero margins moved by at most 0.02 deg from those of the ordinary point (66.92 against 66.93 deg), and at fs and 85 C the bench now converges in every state.
