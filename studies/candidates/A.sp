* candidate A: the DCCII paper's x-port stage as drawn, moved to 1.8 V: two super source followers
* on each x node (N follower M2 with P feedback M11, P follower M4 with N feedback M12), bodies at
* their sources; z is not built (the stage fails before it matters).
.subckt dccii y xp xn z ibias vdd vss
XM5  ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XM25 pb ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2
XM8  pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2
XM9  a pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2
XM1  a a y y sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5
XM3  b b y y sky130_fd_pr__pfet_01v8_lvt w=80 l=1
XM6  b ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2
XM10 dn2 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2
XM2  dn2 a xn y sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5
XM11 xn dn2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5
XM4  dn b xn y sky130_fd_pr__pfet_01v8_lvt w=80 l=1
XM7  dn ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2
XM12 xn dn vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
XM13 dp2 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2
XM14 dp2 a xp y sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5
XM17 xp dp2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5
XM15 dp b xp y sky130_fd_pr__pfet_01v8_lvt w=80 l=1
XM16 dp ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2
XM19 xp dp vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
Rzd z vss 1g
.ends
