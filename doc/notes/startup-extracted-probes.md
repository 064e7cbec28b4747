# Start-up bench on the extracted array

## 1. What failed

With the array drawn and its extracted netlist in the channel, the startup bench stopped with "no such vector", and the rows bias_startup and unit_settling had no value.

## 2. Cause

The bench read each unit's current as a device probe (@n.xarrf.xu0.nsg13_hv_pmos[ids]). The extracted netlist renumbers its devices, so those names no longer exist.

## 3. Fix

The bench reads the two side currents, nine units each in the power-up state, through 0 V sources between the array and the npn pair, outside the drawn block. The row unit_settling now holds the side currents to 0.1 % of their final value (figure t_side_us). A single slow unit moves its side current by a ninth of its own error, so the side figure is less strict than the unit figure it replaces; the array's block bench (signoff/array.toml) holds the side currents at DC.
