* Bias distribution
* IBIAS enters one diode. Each user gets its own copy, pushed in from a PMOS mirror, because two
* diodes on the pin would split the reference between them.

.subckt bias IBIAS OPAMP_BIAS VCELL_BIAS VDD VSS

* take the reference into the one diode
XDIODE IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W={bias_width} L={bias_length} nf=1 m=1

* copy it up to the supply
XSINK MIRROR IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W={bias_width} L={bias_length} nf=1 m=1
XLOAD MIRROR MIRROR VDD VDD sky130_fd_pr__pfet_01v8 W={pfet_width} L={pfet_length} nf=1 m={pfet_units}

* push a copy into each user
XOPAMP OPAMP_BIAS MIRROR VDD VDD sky130_fd_pr__pfet_01v8 W={pfet_width} L={pfet_length} nf=1 m={pfet_units}
XVCELL VCELL_BIAS MIRROR VDD VDD sky130_fd_pr__pfet_01v8 W={pfet_width} L={pfet_length} nf=1 m={pfet_units}

.ends
