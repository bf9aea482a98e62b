* Loop-gain phase margin by Tian's probe

* supplies and references
Vdd vdd 0 {vdd}
Vbl vbl 0 0.9
Ibias vdd ibias dc 5u

* switch gates, 0.1 V below VBL + VDD while on
.param reset_on = 1
.param sample_on = 1
Vreset reset 0 {reset_on * (0.9 + vdd - 0.1)}
Vsample sample 0 {sample_on * (0.9 + vdd - 0.1)}

* place the op-amp with a probe at each output
Xdut xp xn ap an vbl ibias ready vdd 0 opamp
Vprobep bp ap dc 0 ac 0
Iprobep 0 ap dc 0 ac 0
Vproben bn an dc 0 ac 0
Iproben 0 an dc 0 ac 0

* feedback capacitors, with inductors that set the DC level only
Xfeedbackp bp xp sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=10
Xfeedbackn bn xn sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=10
Lservop bp xp 1e6
Lservon bn xn 1e6

* reset switches across the feedback capacitors
Xresetp bp reset xp 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1
Xresetn bn reset xn 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1

* sampling capacitors at the outputs
Xloadp bp 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=6
Xloadn bn 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=6

* virtual-ground switches to the bitlines and their capacitance
Xswitchp rblp sample xp 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1
Xswitchn rbln sample xn 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1
Xbitlinep rblp 0 sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7
Xbitlinen rbln 0 sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7

* start the operating point near its normal state
.nodeset v(xp)=0.9 v(xn)=0.9 v(ap)=0.9 v(an)=0.9 v(bp)=0.9 v(bn)=0.9 v(rblp)=0.9 v(rbln)=0.9
.nodeset v(xdut.yp)=0.81 v(xdut.yn)=0.81 v(xdut.sp)=1.25 v(xdut.sn)=1.25 v(xdut.tail)=0.22
.nodeset v(xdut.det)=0 v(xdut.dm)=0 v(xdut.tc1)=0.1 v(xdut.tc2)=0.1

.control
let worst = 1000
let counted = 0

* phases 1 to 3 are reset, integrate and hold
foreach phase 1 2 3
  if $phase = 2
    alterparam reset_on = 0
    reset
  end
  if $phase = 3
    alterparam sample_on = 0
    reset
  end

  * modes 1 and -1 inject in common mode and in differential mode
  foreach mode 1 -1

    * inject a voltage
    alter vprobep acmag = 1
    alter vproben acmag = $mode
    alter iprobep acmag = 0
    alter iproben acmag = 0
    ac dec 40 10k 3g
    let va = (v(ap) + $mode * v(an)) / 2
    let vb = (v(bp) + $mode * v(bn)) / 2
    set voltagerun = $curplot

    * inject a current
    alter vprobep acmag = 0
    alter vproben acmag = 0
    alter iprobep acmag = 1
    alter iproben acmag = $mode
    ac dec 40 10k 3g
    let ii = (i(vprobep) + $mode * i(vproben)) / 2

    * combine the voltage and current return ratios
    let voltagereturn = -{$voltagerun}.va / {$voltagerun}.vb
    let currentreturn = -(1 + ii) / ii
    let loopgain = (voltagereturn * currentreturn - 1) / (voltagereturn + currentreturn + 2)

    * take the margin at the last crossing of 0 dB
    let magnitude = db(loopgain)
    let phase = 180 / pi * cph(loopgain)
    let phase = phase - 360 * floor((phase[0] + 180) / 360)
    meas ac crossing when magnitude = 0 cross = last
    meas ac phase_at_crossing find phase at = crossing
    let margin = 180 + phase_at_crossing
    echo "phase $phase mode $mode crossing_hz $&crossing margin_deg $&margin"
    if margin > -360 & margin < 360
      let counted = counted + 1
    end
    if margin < worst
      let worst = margin
    end
  end
end

* A margin that was not a number leaves fewer than six counted, and fails the row.
if counted < 6
  echo "only $&counted of 6 margins are numbers"
  let worst = -1000
end
let pm_deg = worst
print pm_deg
.endc

.end
