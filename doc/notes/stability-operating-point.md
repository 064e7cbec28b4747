# Stability bench operating point

## 1. What failed

The first run of benches/stability.sp at tt gave a common-mode loop gain of -112 dB in auto-zero, while the same loop measured 81 dB in the transfer and hold configurations. The log showed that dynamic gmin stepping, true gmin stepping and source stepping had all failed, and ngspice had finished with a transient operating point. Its node voltages looked right, but the small-signal state taken from it carried no signal through the output stage in common mode. At fast_hot the first operating point also passed through a NaN in the npn self-heating node.

## 2. Cause

Outside auto-zero the summing nodes are held only by charge, which a DC solution cannot find. The bench gives them a 1 GOhm path across each CF. In auto-zero the loop is closed at DC through both the switches and these paths, and Newton's method from zero did not converge in the default 100 iterations.

## 3. Fix

The bench sets nodesets of vdd/2 on the outputs, the output devices and the summing nodes, and 0.7 V on the npn nodes, and raises itl1 to 500. The auto-zero, transfer and hold operating points now converge directly at tt and slow_cold. At fast_hot the auto-zero point still needs true gmin stepping, which completes. The post script also rejects any loop whose gain is below unity at the lowest frequency, so a run of this kind fails instead of printing a margin.
