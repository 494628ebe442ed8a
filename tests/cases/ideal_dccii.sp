* ideal_dccii: behavioural DCCII with chosen non-ideal values, the hand check of every bench.
* Currents into the terminals: Iz = alpha_p Ixp - alpha_n Ixn (design review DR8). tests/test_benches.py
* derives each figure from these values and the bench loads (10 kohm on x, 1 kohm on z).
*   Rx: xp 50 ohm, xn 60 ohm         beta: xp 0.99, xn 0.985         offset: xp +2 mV, xn -3 mV
*   alpha: xp 0.99, xn 0.98          first-order pole: xp 400 MHz, xn 250 MHz
*   supply gain into x: xp 1e-3, xn 2e-3 V/V                          Rz 100 kohm, Ry 200 kohm
*   supply current: 200 uA at 1.8 V, in proportion to vdd seen through a 200 us lag
*   M5's gate (node ibias), which the benches print as vbias: 0.55 V
.subckt dccii y xp xn z vdd vss
* Ry: y port resistance to vss
Ry y vss 200k
* Vbias: M5's gate of the real conveyor at a running reference's voltage
Vbias ibias vss 0.55
* Elag, Rlag, Clag: vdd seen through a 200 us lag, buffered so that the lag draws nothing from vdd
Elag lagi vss vdd vss 1
Rlag lagi lag 200k
Clag lag vss 1n
* Gdd: the supply current, 200 uA at 1.8 V after the lag
Gdd vdd vss lag vss {200u/1.8}
* Bxp, Bxn: open-circuit x voltages, y + (beta - 1)(y - 0.9) + k (vdd - 1.8) + offset
Bxp xpo vss v = v(y) + (0.99 - 1)*(v(y) - 0.9) + 1e-3*(v(vdd) - 1.8) + 2e-3
Bxn xno vss v = v(y) + (0.985 - 1)*(v(y) - 0.9) + 2e-3*(v(vdd) - 1.8) - 3e-3
* Rxp, Rxn: x port resistances; Vsxp, Vsxn sense the currents into the x terminals
Vsxp xp xpr 0
Rxp xpr xpo 50
Vsxn xn xnr 0
Rxn xnr xno 60
* Fzp, Fzn: alpha times each x current into a 1 ohm node whose capacitor sets the pole
Fzp vss np Vsxp 0.99
Rp np vss 1
Cp np vss {1/(2*3.141592653589793*400e6)}
Fzn vss nn Vsxn 0.98
Rn nn vss 1
Cn nn vss {1/(2*3.141592653589793*250e6)}
* Gzp, Gzn: z sinks v(np) and sources v(nn), so the current into z is v(np) - v(nn)
Gzp z vss np vss 1
Gzn vss z nn vss 1
* Rz: z port resistance to vss
Rz z vss 100k
.ends dccii
