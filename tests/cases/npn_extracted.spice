* npn_pair in the form of a Magic extraction, written for the test
.subckt npn_pair q1 q2 vss
X0 q2 q2 vss vss npn13g2 nx=1
X1 q1 q1 vss vss npn13g2 nx=1
X2 vss vss vss vss npn13g2 nx=1
X3 q1 vss vss vss npn13g2 nx=1
X4 vss vss vss vss npn13g2 nx=1
Cw0 q1 q2 3.4e-15
Cw1 q1 vss 1.04e-14
.ends npn_pair
