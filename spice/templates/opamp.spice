* Fully differential two-stage op-amp
* OUTP rises when XP falls below XN, so each output's feedback capacitor returns to the input of the same name.

.subckt opamp XP XN OUTP OUTN VBL IBIAS READY VDD VSS

* bias from IBIAS
XMB1 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W={bias_w} L={bias_l} nf=1 m=1
XMB2 VBP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W={bias_w} L={bias_l} nf=1 m={load_reference_m}
XMB3 QB VBP VDD VDD sky130_fd_pr__pfet_01v8 W={load_w} L={load_l} nf=1 m={load_diode_m}
XMB3C VBP VCP QB VDD sky130_fd_pr__pfet_01v8 W={cascode_w} L={cascode_l} nf=1 m=1
XMB4 VCP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W={bias_w} L={bias_l} nf=1 m=1
XMB5 VCP VCP VDD VDD sky130_fd_pr__pfet_01v8 W={cascode_bias_w} L={cascode_bias_l} nf=1 m=1
XMB6 VBP2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W={bias_w} L={bias_l} nf=1 m={output_reference_m}
XMB7 VBP2 VBP2 VDD VDD sky130_fd_pr__pfet_01v8 W={output_load_w} L={output_load_l} nf=1 m=1

* input pair and tail
XMT TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W={bias_w} L={bias_l} nf=1 m={tail_m}
XM1A YN XP TAIL VSS sky130_fd_pr__nfet_01v8 W={pair_w} L={pair_l} nf=1 m={pair_m}
XM1B YP XN TAIL VSS sky130_fd_pr__nfet_01v8 W={pair_w} L={pair_l} nf=1 m={pair_m}

* dummies at both ends of the pair's two rows, in the tail's diffusion with their gates off
XM1D TAIL VSS TAIL VSS sky130_fd_pr__nfet_01v8 W={pair_w} L={pair_l} nf=1 m=4

* stage-1 loads, fixed and common-mode controlled
XM5A SN VBP VDD VDD sky130_fd_pr__pfet_01v8 W={load_w} L={load_l} nf=1 m={load_m}
XM5B SP VBP VDD VDD sky130_fd_pr__pfet_01v8 W={load_w} L={load_l} nf=1 m={load_m}
XM9A SN VCM VDD VDD sky130_fd_pr__pfet_01v8 W={control_w} L={control_l} nf=1 m={control_m}
XM9B SP VCM VDD VDD sky130_fd_pr__pfet_01v8 W={control_w} L={control_l} nf=1 m={control_m}

* stage-1 cascodes and sinks
XM7A YN VCP SN VDD sky130_fd_pr__pfet_01v8 W={cascode_w} L={cascode_l} nf=1 m={cascode_m}
XM7B YP VCP SP VDD sky130_fd_pr__pfet_01v8 W={cascode_w} L={cascode_l} nf=1 m={cascode_m}
XM8A YN IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W={bias_w} L={bias_l} nf=1 m={sink_m}
XM8B YP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W={bias_w} L={bias_l} nf=1 m={sink_m}

* compensation into the cascode sources
XCCA SN OUTN sky130_fd_pr__cap_mim_m3_1 W={cap_unit} L={cap_unit} m={compensation_m}
XCCB SP OUTP sky130_fd_pr__cap_mim_m3_1 W={cap_unit} L={cap_unit} m={compensation_m}

* stage 2
XM2A OUTN YN VSS VSS sky130_fd_pr__nfet_01v8 W={output_w} L={output_l} nf=1 m={output_m}
XM2B OUTP YP VSS VSS sky130_fd_pr__nfet_01v8 W={output_w} L={output_l} nf=1 m={output_m}
XM6A OUTN VBP2 VDD VDD sky130_fd_pr__pfet_01v8 W={output_load_w} L={output_load_l} nf=1 m={output_load_m}
XM6B OUTP VBP2 VDD VDD sky130_fd_pr__pfet_01v8 W={output_load_w} L={output_load_l} nf=1 m={output_load_m}

* common-mode feedback sensing XP and XN against VBL, each pair with its two end dummies
XMCT1 TC1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W={bias_w} L={bias_l} nf=1 m=1
XMCT2 TC2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W={bias_w} L={bias_l} nf=1 m=1
XMC1 VCM XP TC1 VSS sky130_fd_pr__nfet_01v8 W={sense_finger} L={sense_l} nf=1 m=4
XMC2 YP VBL TC1 VSS sky130_fd_pr__nfet_01v8 W={sense_finger} L={sense_l} nf=1 m=2
XMC3 YN VBL TC1 VSS sky130_fd_pr__nfet_01v8 W={sense_finger} L={sense_l} nf=1 m=2
XMC4 VCM XN TC2 VSS sky130_fd_pr__nfet_01v8 W={sense_finger} L={sense_l} nf=1 m=4
XMC5 YP VBL TC2 VSS sky130_fd_pr__nfet_01v8 W={sense_finger} L={sense_l} nf=1 m=2
XMC6 YN VBL TC2 VSS sky130_fd_pr__nfet_01v8 W={sense_finger} L={sense_l} nf=1 m=2
XMCD1 TC1 VSS TC1 VSS sky130_fd_pr__nfet_01v8 W={sense_finger} L={sense_l} nf=1 m=2
XMCD2 TC2 VSS TC2 VSS sky130_fd_pr__nfet_01v8 W={sense_finger} L={sense_l} nf=1 m=2
XMCE QC VCM VDD VDD sky130_fd_pr__pfet_01v8 W={control_w} L={control_l} nf=1 m={control_diode_m}
XMCD VCM VCP QC VDD sky130_fd_pr__pfet_01v8 W={cascode_w} L={cascode_l} nf=1 m=1

* start-up detector pulling the stage-1 outputs down while XP and XN sit low
XMD1 DET VBP VDD VDD sky130_fd_pr__pfet_01v8 W={detector_pull_up_w} L={detector_pull_up_l} nf=1 m=1
XMD2 DET XP DM VSS sky130_fd_pr__nfet_01v8 W={detector_sense_w} L={detector_sense_l} nf=1 m=1
XMD3 DM XN VSS VSS sky130_fd_pr__nfet_01v8 W={detector_sense_w} L={detector_sense_l} nf=1 m=1
XMD4 YP DET VSS VSS sky130_fd_pr__nfet_01v8 W={detector_pull_down_w} L={detector_pull_down_l} nf=1 m=1
XMD5 YN DET VSS VSS sky130_fd_pr__nfet_01v8 W={detector_pull_down_w} L={detector_pull_down_l} nf=1 m=1

* ready flag for the boosters, high once the detector has let go
XMR1 READY DET VSS VSS sky130_fd_pr__nfet_01v8 W={logic_n_w} L={logic_l} nf=1 m=1
XMR2 READY DET VDD VDD sky130_fd_pr__pfet_01v8 W={logic_p_w} L={logic_l} nf=1 m=1

.ends
