* Read stack
* The data device sits next to RBL, so that a selected row whose weight is 0 stays cut off from
* RBL. The current-source device sits at VSS with its gate on the static VCELL.

.subckt stack RBL RWL Q VCELL VSS

* data, access and current-source devices
XDATA RBL Q INNER VSS sky130_fd_pr__nfet_01v8 W={data_width} L={switch_length} nf=1
XACCESS INNER RWL TAIL VSS sky130_fd_pr__nfet_01v8 W={access_width} L={switch_length} nf=1
XSOURCE TAIL VCELL VSS VSS sky130_fd_pr__nfet_01v8 W={source_width} L={source_length} nf=1

.ends
