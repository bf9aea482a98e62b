* Open-loop gain of the op-amp with a DC servo

* supplies and references
Vdd vdd 0 {vdd}
Vbl vbl 0 0.9
Ibias vdd ibias dc 5u

* close the loop for DC only, through large inductors, and drive the inputs through large capacitors
Lservop outp xp 1e6
Lservon outn xn 1e6
Cdrivep xp inp 1
Cdriven xn inn 1
Vdifference inp inn dc 0 ac 1
Vcommon inn 0 0

* load each output with its sampling capacitor
Xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=6
Xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=6

Xdut xp xn outp outn vbl ibias ready vdd 0 opamp

* start the operating point near its normal state
.nodeset v(xp)=0.9 v(xn)=0.9 v(outp)=0.9 v(outn)=0.9
.nodeset v(xdut.yp)=0.81 v(xdut.yn)=0.81 v(xdut.sp)=1.25 v(xdut.sn)=1.25 v(xdut.tail)=0.22
.nodeset v(xdut.det)=0 v(xdut.dm)=0 v(xdut.tc1)=0.1 v(xdut.tc2)=0.1

.control
op
ac dec 10 1 1g

* gain from the differential input to the differential output at 10 Hz
let gain = db((v(outp) - v(outn)) / (v(xp) - v(xn)))
meas ac gain_db find gain at = 10
.endc

.end
