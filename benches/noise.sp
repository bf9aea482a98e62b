* Input-referred noise of the op-amp in the integrate configuration

* supplies and references
Vdd vdd 0 {vdd}
Vbl vbl 0 0.9
Ibias vdd ibias dc 5u

* switch gates: reset open, virtual-ground switches closed at 0.1 V below VBL + VDD
Vreset reset 0 0
Vsample sample 0 {0.9 + vdd - 0.1}

* feedback capacitors, with inductors that set the DC level only
Xfeedbackp outp sump sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=10
Xfeedbackn outn sumn sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=10
Lservop outp sump 1e6
Lservon outn sumn 1e6

* reset switches, open
Xresetp outp reset sump 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1
Xresetn outn reset sumn 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1

* sampling capacitors at the outputs
Xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=6
Xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=6

* virtual-ground switches to the bitlines and their capacitance
Xswitchp rblp sample sump 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1
Xswitchn rbln sample sumn 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1
Xbitlinep rblp 0 sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7
Xbitlinen rbln 0 sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7

* refer the noise to a source in series with one input
Vinput xp sump dc 0 ac 1
Xdut xp sumn outp outn vbl ibias ready vdd 0 opamp

* start the operating point near its normal state
.nodeset v(xp)=0.9 v(sump)=0.9 v(sumn)=0.9 v(outp)=0.9 v(outn)=0.9 v(rblp)=0.9 v(rbln)=0.9
.nodeset v(xdut.yp)=0.81 v(xdut.yn)=0.81 v(xdut.sp)=1.25 v(xdut.sn)=1.25 v(xdut.tail)=0.22
.nodeset v(xdut.det)=0 v(xdut.dm)=0 v(xdut.tc1)=0.1 v(xdut.tc2)=0.1

.control
op
noise v(outp, outn) vinput lin 1 1meg 1meg

* print the density at 1 MHz in nV/sqrt(Hz)
setplot noise1
let vn_1mhz_nv = inoise_spectrum * 1e9
print vn_1mhz_nv
.endc

.end
