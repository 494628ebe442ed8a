* ideal_dccii_loop: behavioural DCCII whose x ports are ideal two-pole SSF loops, the hand check of check-loop
* Each port: an ideal P follower XM4 (XM15) from x into its drain node dn (dp), which carries Rd and
* Cd to y, and an ideal feedback transconductor that sinks gm12 v(dn) from x. With the bench's
* 10 kohm and 0.2 pF on x the loop gain is gm12 Zd gm4 Zx, Zd = Rd || Cd, Zx = 10 kohm || 1/gm4 || Cx;
* tests/test_loop.py takes the margin from these values.
.subckt follower d g s b gm=200u
* G1: current gm (v(s) - v(g)) from the source into the drain
G1 s d s g {gm}
.ends follower
.subckt dccii y xp xn z vdd vss
* XM4, Rdn, Cdn, Gfn: the xn loop, gm4 200 uS, Rd 100 kohm, Cd 1 pF, gm12 500 uS
XM4 dn y xn y follower gm=200u
Rdn dn y 100k
Cdn dn y 1p
Gfn xn y dn y 500u
* XM15, Rdp, Cdp, Gfp: the xp loop, gm4 200 uS, Rd 100 kohm, Cd 1 pF, gm12 5 mS
XM15 dp y xp y follower gm=200u
Rdp dp y 100k
Cdp dp y 1p
Gfp xp y dp y 5m
* Rzl: z to vss, so that z has a DC path
Rzl z vss 100k
.ends dccii
