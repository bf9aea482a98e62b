* Read wordline driver
* An inverter pair at VDD takes the RWL pin rail to rail onto the row.

.subckt wordline_driver IN OUT VDD VSS

* two inverters
XFIRSTN MIDDLE IN VSS VSS sky130_fd_pr__nfet_01v8 W={inverter_n_width} L={logic_length} nf=1
XFIRSTP MIDDLE IN VDD VDD sky130_fd_pr__pfet_01v8 W={inverter_p_width} L={logic_length} nf=1
XSECONDN OUT MIDDLE VSS VSS sky130_fd_pr__nfet_01v8 W={inverter_n_width} L={logic_length} nf=1
XSECONDP OUT MIDDLE VDD VDD sky130_fd_pr__pfet_01v8 W={inverter_p_width} L={logic_length} nf=1

.ends
