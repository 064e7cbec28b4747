* ------------------------------------------------------------------------------
* npn_pair.sp    diode-connected npn13G2 pair of the dVbe sensor
* ------------------------------------------------------------------------------

.subckt npn_pair q1 q2 vss

* Q1 side
* four separate Nx=1 devices, 0.5 uA each at the 2 uA low state (Vbe near 0.64 V at 27 C)
XQ1A q1 q1 vss vss npn13G2 Nx=1
XQ1B q1 q1 vss vss npn13G2 Nx=1
XQ1C q1 q1 vss vss npn13G2 Nx=1
XQ1D q1 q1 vss vss npn13G2 Nx=1

* Q2 side
XQ2A q2 q2 vss vss npn13G2 Nx=1
XQ2B q2 q2 vss vss npn13G2 Nx=1
XQ2C q2 q2 vss vss npn13G2 Nx=1
XQ2D q2 q2 vss vss npn13G2 Nx=1

.ends npn_pair
