# Amplifier latch in auto-zero

## 1. What failed

The first cut of circuits/amplifier.sp had NMOS first-stage loads controlled only by the common-mode feedback. In the stability bench at slow_cold (ss, 3.0 V, -40 C, ngspice run in the scratch folder), the auto-zero operating point settled with both outputs and both summing nodes at 3.0 V. The PMOS input pair was cut off, the loads held the first stage near 0 V, the second stage was off and the output loads pulled the outputs to vdd. The common-mode feedback could not leave this state, because its sensing pairs were cut off too. The same amplifier started from all nodes at vdd stayed at 3.0 V in a 10 us transient at slow_cold.

## 2. Cause

In auto-zero the outputs are tied to the inputs. Once the outputs rise to within one source-gate voltage of vdd, the PMOS input pair and the PMOS sensing pairs all turn off, and nothing in the first stage pulls its outputs up. Which of the two states the operating point finds depends on the solver's path, and a transient could reach the latch after a large disturbance.

## 3. Fix

A 1 uA PMOS source from the bias line (XM8, XM9) feeds each first-stage output, and the loads (XM3, XM4) grow from 4 to 5 uA to balance it. With the input pair cut off, the 1 uA turns the second stage on, which pulls the outputs down into the working range. Started from all nodes at vdd, the amplifier now returns to vcm at tt, slow_cold and fast_hot (1.492 V at slow_cold after 10 us). The extra 2 uA raises the amplifier current to 92 uA at tt, and the DC gain stays at 90.4 dB. Both figures hold with an ideal 10 uA iamp, for which `make characterisation` gives 92.16 uA and 90.35 dB at tt. With iamp from the bias block (11.24 uA at tt) the same run gives 103.6 uA and 90.19 dB at tt, 78.9 uA and 91.20 dB at slow_cold, and 137.9 uA and 88.18 dB at fast_hot.
