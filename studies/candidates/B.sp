* candidate B: one SSF per x port (P follower M4, N feedback M12) with the N follower M2 as class-AB partner;
* the feedback current is the difference I2 - I7, with I2 mirrored from M1 by the loop (no P source).
* Sense mirrors as in candidate C.
.subckt dccii y xp xn z ibias vdd vss
.param wn1=20 ln1=0.5 wp3=80 lp3=1 wn2=60 wfb=10 lfb=0.5 wsnk=4 lsnk=2 wsrc=8 lsrc=2 wx=24 wpm=20 lpm=1 wcas=20
* bias
XM5  ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l={lsnk}
XM25 pb ibias vss vss sky130_fd_pr__nfet_01v8_lvt w={wsnk} l={lsnk}
XM8  pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wsrc} l={lsrc}
* translinear input loop
XM9  a pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wsrc} l={lsrc}
XM1  a a y y sky130_fd_pr__nfet_01v8_lvt w={wn1} l={ln1}
XM3  b b y y sky130_fd_pr__pfet_01v8_lvt w={wp3} l={lp3}
XM6  b ibias vss vss sky130_fd_pr__nfet_01v8_lvt w={wsnk} l={lsnk}
* xn port
XM2  vdd a xn y sky130_fd_pr__nfet_01v8_lvt w={wn2} l={ln1}
XM4  dn b xn y sky130_fd_pr__pfet_01v8_lvt w={wp3} l={lp3}
XM7  dn ibias vss vss sky130_fd_pr__nfet_01v8_lvt w={wsnk} l={lsnk}
XM12 xn dn vss vss sky130_fd_pr__nfet_01v8_lvt w={wfb} l={lfb}
* xp port
XM14 vdd a xp y sky130_fd_pr__nfet_01v8_lvt w={wn2} l={ln1}
XM15 dp b xp y sky130_fd_pr__pfet_01v8_lvt w={wp3} l={lp3}
XM16 dp ibias vss vss sky130_fd_pr__nfet_01v8_lvt w={wsnk} l={lsnk}
XM19 xp dp vss vss sky130_fd_pr__nfet_01v8_lvt w={wfb} l={lfb}
* z: xp copy sinks from z; xn copy through the P mirror sources into z
XM20 z dp vss vss sky130_fd_pr__nfet_01v8_lvt w={wfb} l={lfb}
XM24 c dn vss vss sky130_fd_pr__nfet_01v8_lvt w={wfb} l={lfb}
XM26 m a c y sky130_fd_pr__nfet_01v8_lvt w={wcas} l={ln1}
XM21 m m vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wpm} l={lpm}
XM18 z m vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wpm} l={lpm}
.ends
