* Loop with a known gain for the Tian probe

* an inverting transconductor into R1 and C1, fed back through R2 and C2
G1 a 0 x 0 1m
R1 a 0 100k
C1 a 0 1p
R2 b x 1k
C2 x 0 0.5p

* probe between the amplifier output a and the feedback network b
Vprobep b a dc 0 ac 0
Iprobep 0 a dc 0 ac 0

.control
* inject a voltage
alter vprobep acmag = 1
alter iprobep acmag = 0
ac dec 20 1k 10g
let va = v(a)
let vb = v(b)
set voltagerun = $curplot

* inject a current
alter vprobep acmag = 0
alter iprobep acmag = 1
ac dec 20 1k 10g
let ii = i(vprobep)

{FORMULA}

* compare with the return ratio of G1 worked out from the network
let s = j(frequency) * 2 * pi
let feedback = 1k + 1 / (s * 0.5p)
let node = 1 / (1 / 100k + s * 1p + 1 / feedback)
let expected = 1m * node * (1 / (s * 0.5p)) / feedback
let ratio = mag(loopgain / expected)
let phase = 180 / pi * ph(loopgain / expected)
meas ac ratio_1k find ratio at = 1k
meas ac ratio_1meg find ratio at = 1meg
meas ac ratio_100meg find ratio at = 100meg
meas ac ratio_1g find ratio at = 1g
meas ac phase_1k find phase at = 1k
meas ac phase_1meg find phase at = 1meg
meas ac phase_100meg find phase at = 100meg
meas ac phase_1g find phase at = 1g
.endc

.end
