* Dummy pulse after the sample edge
* PULSE is high for about 20 ns after SMP falls. The delay node is precharged while SMP is high
* and discharged by a copy of the bias current after the edge, so the width follows a capacitor
* and a current and not the logic's speed.

.subckt sample_pulse SMP PULSE NBIAS VDD VSS

* invert SMP
XSAMPLEN SAMPLE_BAR SMP VSS VSS sky130_fd_pr__nfet_01v8 W={inverter_n_width} L={logic_length} nf=1
XSAMPLEP SAMPLE_BAR SMP VDD VDD sky130_fd_pr__pfet_01v8 W={inverter_p_width} L={logic_length} nf=1

* precharge the delay node while SMP is high
XPRECHARGE DELAY SAMPLE_BAR VDD VDD sky130_fd_pr__pfet_01v8 W={inverter_p_width} L={logic_length} nf=1

* discharge it from the bias copy after the edge
XSTART DELAY SAMPLE_BAR SINK VSS sky130_fd_pr__nfet_01v8 W={inverter_n_width} L={logic_length} nf=1
XSINK SINK NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W={bias_width} L={bias_length} nf=1 m={sink_units}
XDELAY DELAY VSS sky130_fd_pr__cap_mim_m3_1 W={delay_side} L={delay_side}

* invert the delay node
XLATEN LATE DELAY VSS VSS sky130_fd_pr__nfet_01v8 W={inverter_n_width} L={logic_length} nf=1
XLATEP LATE DELAY VDD VDD sky130_fd_pr__pfet_01v8 W={inverter_p_width} L={logic_length} nf=1

* pulse while SMP and LATE are both low
XNORN1 PULSE SMP VSS VSS sky130_fd_pr__nfet_01v8 W={inverter_n_width} L={logic_length} nf=1
XNORN2 PULSE LATE VSS VSS sky130_fd_pr__nfet_01v8 W={inverter_n_width} L={logic_length} nf=1
XNORP1 NOR_MIDDLE SMP VDD VDD sky130_fd_pr__pfet_01v8 W={nor_p_width} L={logic_length} nf=1
XNORP2 PULSE LATE NOR_MIDDLE VDD sky130_fd_pr__pfet_01v8 W={nor_p_width} L={logic_length} nf=1

.ends
