* Cascoded mirror ratio

* feed the supply
Vdd vdd 0 {vdd}

* force 10 uA into the input
Iin vdd in dc 10u

* hold the output at half the supply
Vout out 0 {vdd/2}

* bias the cascodes from a narrow, long diode
* Its W/L of 0.35 against the mirror's 4 keeps M1 and M2 at least 0.1 V past
* saturation at the cold corners, and the cascodes 0.13 V past it at ss.
Ibias vdd vc dc 10u
Xbias vc vc 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=1.2 nf=1

* place the mirror
Xdut in out vc 0 mirror_nfet_01v8_w1_l1_c0p5_u2x2

.control
op

* print output over input current
let ratio = -i(vout) / @iin[dc]
print ratio
.endc

.end
