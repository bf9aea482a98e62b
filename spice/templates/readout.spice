* Virtual-ground read-out
* RBL enters X+ through SW_VG+, and the dummy column's RBL_D enters X- through SW_VG-. The op-amp
* holds both summing nodes at VBL and integrates the column current on Cf, so OUTP steps up by one
* cell step for each active cell. VCELL_BIAS pushes a bias copy into the VCELL generator, and ROW
* carries the buffered read wordlines to the column.

.subckt readout RBL RBL_D OUTP OUTN VBL IBIAS RST SMP RWL[0] RWL[1] RWL[2] RWL[3] RWL[4] RWL[5]
+ RWL[6] RWL[7] RWL[8] RWL[9] RWL[10] RWL[11] RWL[12] RWL[13] RWL[14] RWL[15] ROW[0] ROW[1] ROW[2]
+ ROW[3] ROW[4] ROW[5] ROW[6] ROW[7] ROW[8] ROW[9] ROW[10] ROW[11] ROW[12] ROW[13] ROW[14] ROW[15]
+ VCELL_BIAS VDD VSS

* bias copies and the op-amp
XBIAS IBIAS OPAMP_BIAS VCELL_BIAS VDD VSS bias
XOPAMP XP XN OUTP OUTN VBL OPAMP_BIAS READY VDD VSS opamp

* feedback and hold capacitors
XFEEDBACKP OUTP XP sky130_fd_pr__cap_mim_m3_1 W={cap_unit} L={cap_unit} m={feedback_units}
XFEEDBACKN OUTN XN sky130_fd_pr__cap_mim_m3_1 W={cap_unit} L={cap_unit} m={feedback_units}
XHOLDP OUTP VSS sky130_fd_pr__cap_mim_m3_1 W={cap_unit} L={cap_unit} m={sampling_units}
XHOLDN OUTN VSS sky130_fd_pr__cap_mim_m3_1 W={cap_unit} L={cap_unit} m={sampling_units}

* reset switches across Cf
XRESETP OUTP RESET_GATE XP VSS sky130_fd_pr__nfet_01v8 W={reset_width} L={switch_length} nf=1
XRESETN OUTN RESET_GATE XN VSS sky130_fd_pr__nfet_01v8 W={reset_width} L={switch_length} nf=1

* virtual-ground switches, and their antiphase dummies on the bitline side
XSAMPLEP RBL SAMPLE_GATE XP VSS sky130_fd_pr__nfet_01v8 W={virtual_ground_width}
+ L={switch_length} nf=1
XSAMPLEN RBL_D SAMPLE_GATE XN VSS sky130_fd_pr__nfet_01v8 W={virtual_ground_width}
+ L={switch_length} nf=1
XDUMMYP RBL DUMMY_GATE RBL VSS sky130_fd_pr__nfet_01v8 W={dummy_width} L={switch_length} nf=1
XDUMMYN RBL_D DUMMY_GATE RBL_D VSS sky130_fd_pr__nfet_01v8 W={dummy_width} L={switch_length} nf=1

* boosters, and the dummies' pulse after the sample edge
XRESETBOOSTER RST READY RESET_GATE VBL VDD VSS switch_booster
XSAMPLEBOOSTER SMP READY SAMPLE_GATE VBL VDD VSS switch_booster
XPULSE SMP PULSE IBIAS VDD VSS sample_pulse
XDUMMYBOOSTER PULSE READY DUMMY_GATE VBL VDD VSS dummy_booster

* read wordline drivers
XDRIVER0 RWL[0] ROW[0] VDD VSS wordline_driver
XDRIVER1 RWL[1] ROW[1] VDD VSS wordline_driver
XDRIVER2 RWL[2] ROW[2] VDD VSS wordline_driver
XDRIVER3 RWL[3] ROW[3] VDD VSS wordline_driver
XDRIVER4 RWL[4] ROW[4] VDD VSS wordline_driver
XDRIVER5 RWL[5] ROW[5] VDD VSS wordline_driver
XDRIVER6 RWL[6] ROW[6] VDD VSS wordline_driver
XDRIVER7 RWL[7] ROW[7] VDD VSS wordline_driver
XDRIVER8 RWL[8] ROW[8] VDD VSS wordline_driver
XDRIVER9 RWL[9] ROW[9] VDD VSS wordline_driver
XDRIVER10 RWL[10] ROW[10] VDD VSS wordline_driver
XDRIVER11 RWL[11] ROW[11] VDD VSS wordline_driver
XDRIVER12 RWL[12] ROW[12] VDD VSS wordline_driver
XDRIVER13 RWL[13] ROW[13] VDD VSS wordline_driver
XDRIVER14 RWL[14] ROW[14] VDD VSS wordline_driver
XDRIVER15 RWL[15] ROW[15] VDD VSS wordline_driver

.ends
