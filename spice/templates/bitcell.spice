* Compute-in-memory bitcell
* A 6T latch written through WWL, WBL and WBLB holds the weight on Q (high for 1). It is read
* only through the read stack's data device, so it never sees a read disturb.

.subckt bitcell RBL RWL WWL WBL WBLB VCELL VDD VSS

* cross-coupled inverters
XPULLDOWNQ Q QB VSS VSS sky130_fd_pr__nfet_01v8 W={pull_down_width} L={pull_down_length} nf=1
XPULLUPQ Q QB VDD VDD sky130_fd_pr__pfet_01v8 W={pull_up_width} L={pull_up_length} nf=1
XPULLDOWNQB QB Q VSS VSS sky130_fd_pr__nfet_01v8 W={pull_down_width} L={pull_down_length} nf=1
XPULLUPQB QB Q VDD VDD sky130_fd_pr__pfet_01v8 W={pull_up_width} L={pull_up_length} nf=1

* write access devices
XWRITEQ WBL WWL Q VSS sky130_fd_pr__nfet_01v8 W={write_width} L={write_length} nf=1
XWRITEQB WBLB WWL QB VSS sky130_fd_pr__nfet_01v8 W={write_width} L={write_length} nf=1

* read stack
XSTACK RBL RWL Q VCELL VSS stack

.ends
