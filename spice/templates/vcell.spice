* VCELL generator
* IREF takes the bias copy pushed in from the read-out. The replica is a bank of copies of the
* current-source device, each fed the cell current, so VCELL is held by the bank's gm.

.subckt vcell VCELL IREF VDD VSS

* reference and sink
XREFERENCE IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 W={reference_width} L={reference_length} nf=1 m={reference_units}
XSINK MIRROR IREF VSS VSS sky130_fd_pr__nfet_01v8 W={reference_width} L={reference_length} nf=1 m={sink_units}

* mirror the sink up, one unit per replica copy
XDIODE MIRROR MIRROR VDD VDD sky130_fd_pr__pfet_01v8 W={pfet_width} L={pfet_length} nf=1 m={sink_units}
XFEED VCELL MIRROR VDD VDD sky130_fd_pr__pfet_01v8 W={pfet_width} L={pfet_length} nf=1 m={replica_units}

* replica of the current-source device
XREPLICA VCELL VCELL VSS VSS sky130_fd_pr__nfet_01v8 W={source_width} L={source_length} nf=1 m={replica_units}

* decouple VCELL with nfet gates
XCAP VSS VCELL VSS VSS sky130_fd_pr__nfet_01v8 W={cap_width} L={cap_length} nf=1 m={cap_units}

.ends
