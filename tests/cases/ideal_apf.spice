* ideal_apf: the all-pass filter of templates/apf.spice.j2 with ideal R1 = 20 kohm, R2 = R3 = 40 kohm
* and C1 = 8 pF, and the lone parts of templates/apf_lone.spice.j2 with the same values; with
* tests/cases/ideal_dccii.sp as the conveyor, tests/test_apf.py derives fp by hand.
.subckt apf in out vcm vdd vss
X1 in xp xn out vdd vss dccii
R1 xp c 20k
C1 c vcm 8p
R2 xn vcm 40k
R3 out vcm 40k
.ends apf
.subckt apf_lone r0 r1 c0 c1 vss
R1 r0 r1 20k
C1 c0 c1 8p
.ends apf_lone
