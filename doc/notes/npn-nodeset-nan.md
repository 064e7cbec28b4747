# Operating point of the loop benches

## 1. What failed

Once the stability and noise benches took iamp and vcm from the bias block, drove the npn pair from the array and simulated the drawn pair, their operating points failed at one corner or another. The log printed "The temperature limiting function received NaN" in the first iteration, then dynamic gmin stepping, true gmin stepping, source stepping and ngspice's transient operating point all failed, with every node at NaN. One log added "singular matrix: check node q.xnpn.x20.qnpn13g2#collCI", an inner node of one of the 16 dummy devices of the drawn pair. Nodesets on the npn nodes (fixed, taken from the temperature, or taken from a power-up transient), 100 MOhm pull-ups on the npn nodes and a 1 TOhm shunt on every node each moved the failure to other corners.

## 2. Cause

Two things. A dummy npn13G2 with every terminal on vss carries no current, and its inner nodes are left without conductance, so the matrix is singular at some corners (the kit notes say that the model's self-heating node stalls at zero current). And the first Newton iteration, from any start, evaluates the npn13G2 where its self-heating node goes to NaN, after which no stepping recovers. A single dummy beside a biased device printed the NaN message at tt in a scratch deck but converged; the failures needed the whole loop network.

## 3. Fix

The channel simulates the drawn pair through its own extracted netlist, which is Magic's extraction less the 16 dummies with every terminal on one net (layout/active_devices.py, `extracted` key of the npn_pair cell in signoff/tempsense.toml). The dummies stay drawn, and LVS drops them in any case. In the loop netlist shared by both benches (benches/loop.inc), 100 MOhm from vdd to each npn node keeps a current in the pair before the array starts (1.5 % of the 2 uA low state), and the npn nodes start at the Vbe of the run's temperature (0.65 V less 2 mV/K from 27 C). Below 0 C the operating point comes from a 40 us transient from zero alone (`optran 0 0 0 10n 40u 0` after each reset), because Newton's iterations from any start met the NaN there; above 0 C the transient operating point met it instead, so the ordinary one is kept. With these, both benches converged at tt, slow_cold, fast_hot and slow_hot.

At the fs crossing at 85 C (`make crossings`) the auto-zero state of the stability bench met the NaN again in Newton's first iteration, and every stepping after it failed, while its transfer and hold states converged. The stability bench now takes the auto-zero point from the same 40 us transient at every temperature. In auto-zero every node has a DC path, so the transient settles to the DC point: at tt the auto-zero margins moved by at most 0.02 deg from those of the ordinary point (66.92 against 66.93 deg), and at fs and 85 C the bench now converges in every state.

The CI run that followed showed the other side: at fast_hot the transient operating point of the auto-zero state stopped with "Transient op failed, timestep too small" after the same NaN, so every stability row at fast_hot gave no value, while the ordinary operating point converged there. Scratch runs of the auto-zero state alone at the six corners at or above 27 C that the sign-off and the crossings use (tt, fast_hot, slow_hot, fast_hot_low, fast_hot_slow_passives, fs_hot) showed that no choice of operating point converged at all six: the ordinary point failed at fs and 85 C, the transient point at fast_hot and fast_hot_slow_passives, and longer, slower-stepped or supply-ramped transients, gmin stepping before the transient, a larger gmin and dropping the npn nodesets failed at one or more of them. What converged at all six is the ordinary point with a nodeset of zero on the thermal node t of each of the eight npn13G2 of the pair. A nodeset holds its node through the first iterations only, so the temperature rise cannot run away while the rest of the loop settles, and is then released; the point found is the one that the ordinary point found where that converged (outp within 1 nV at fast_hot, fast_hot_low, slow_hot and tt).

A bench cannot name these nodes: signoff writes a node xnpn.x0.t of a deck as xnpn.x0_t once the pair is extracted, as it would be for a device of a flat extraction, while the npn13G2 is a subcircuit of the kit and its node stays xnpn.x0.t. The nodesets were therefore put in the pair's simulated netlist (layout/active_devices.py ended the subcircuit with them), so that every channel bench started the pair's thermal nodes at zero. The stability bench with them converged in every state at the three corners of sign-off and the seven crossings, every margin met (67.7, 114.1 and 80.1 deg in auto-zero, transfer and hold at fs_hot), and `make crossings` met every row with them. The CI run on that tree then failed the supply bench at fast_hot: its transient stopped with the same NaN and 'timestep too small' at 1.03 us, in the power-down with vdd_logic absent, where the npn13G2 carries no current. Its operating point at vdd = 0 differed from the one without nodesets only in values below 1e-18 V, and scratch runs of the same deck stopped at 38.15 us, the dip that forces power-down during transfer 1, under KLU, a smaller gmin or the trapezoidal method, while the deck without the nodesets ran to its end. The transient at zero npn current is that sensitive to its start, so the nodesets were taken out of the pair's netlist again.

What stands: the stability bench takes the transient point below 0 C and the ordinary point above, which converges at the three corners of sign-off and at six of the seven crossings. At the fs_hot crossing the auto-zero state finds no operating point, and that case stays in the pending list, with the runs above as the smallest check that stands in: with nodesets that only the stability bench saw, which signoff's renaming does not let a bench write, it would converge there.

Once the bandgap was in the channel, the supply bench stopped at fast_hot with 'timestep too small' in the pair's first npn13G2 at its second vdd_logic dip (72.15 us), where the pair falls to zero current. The bench now turns the npn13G2's self-heating off by `alterparam npn13g2 selft=0` before its transient, as the stability bench does; the pair heats by about 0.07 K, which bears on none of its rows.
