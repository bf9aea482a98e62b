* Weight column and dummy column
* Sixteen bitcells share RBL. The dummy column's 16 read stacks are held off on RBL_D, so that
* the negative summing node sees the same capacitance and leakage as the positive one.

.subckt column RBL RBL_D RWL[0] RWL[1] RWL[2] RWL[3] RWL[4] RWL[5] RWL[6] RWL[7] RWL[8] RWL[9]
+ RWL[10] RWL[11] RWL[12] RWL[13] RWL[14] RWL[15] WWL[0] WWL[1] WWL[2] WWL[3] WWL[4] WWL[5] WWL[6]
+ WWL[7] WWL[8] WWL[9] WWL[10] WWL[11] WWL[12] WWL[13] WWL[14] WWL[15] WBL WBLB VCELL VDD VSS

* bitcells, row 0 first
XCELL0 RBL RWL[0] WWL[0] WBL WBLB VCELL VDD VSS bitcell
XCELL1 RBL RWL[1] WWL[1] WBL WBLB VCELL VDD VSS bitcell
XCELL2 RBL RWL[2] WWL[2] WBL WBLB VCELL VDD VSS bitcell
XCELL3 RBL RWL[3] WWL[3] WBL WBLB VCELL VDD VSS bitcell
XCELL4 RBL RWL[4] WWL[4] WBL WBLB VCELL VDD VSS bitcell
XCELL5 RBL RWL[5] WWL[5] WBL WBLB VCELL VDD VSS bitcell
XCELL6 RBL RWL[6] WWL[6] WBL WBLB VCELL VDD VSS bitcell
XCELL7 RBL RWL[7] WWL[7] WBL WBLB VCELL VDD VSS bitcell
XCELL8 RBL RWL[8] WWL[8] WBL WBLB VCELL VDD VSS bitcell
XCELL9 RBL RWL[9] WWL[9] WBL WBLB VCELL VDD VSS bitcell
XCELL10 RBL RWL[10] WWL[10] WBL WBLB VCELL VDD VSS bitcell
XCELL11 RBL RWL[11] WWL[11] WBL WBLB VCELL VDD VSS bitcell
XCELL12 RBL RWL[12] WWL[12] WBL WBLB VCELL VDD VSS bitcell
XCELL13 RBL RWL[13] WWL[13] WBL WBLB VCELL VDD VSS bitcell
XCELL14 RBL RWL[14] WWL[14] WBL WBLB VCELL VDD VSS bitcell
XCELL15 RBL RWL[15] WWL[15] WBL WBLB VCELL VDD VSS bitcell

* dummy stacks, data and access gates at VSS
XDUMMY0 RBL_D VSS VSS VCELL VSS stack
XDUMMY1 RBL_D VSS VSS VCELL VSS stack
XDUMMY2 RBL_D VSS VSS VCELL VSS stack
XDUMMY3 RBL_D VSS VSS VCELL VSS stack
XDUMMY4 RBL_D VSS VSS VCELL VSS stack
XDUMMY5 RBL_D VSS VSS VCELL VSS stack
XDUMMY6 RBL_D VSS VSS VCELL VSS stack
XDUMMY7 RBL_D VSS VSS VCELL VSS stack
XDUMMY8 RBL_D VSS VSS VCELL VSS stack
XDUMMY9 RBL_D VSS VSS VCELL VSS stack
XDUMMY10 RBL_D VSS VSS VCELL VSS stack
XDUMMY11 RBL_D VSS VSS VCELL VSS stack
XDUMMY12 RBL_D VSS VSS VCELL VSS stack
XDUMMY13 RBL_D VSS VSS VCELL VSS stack
XDUMMY14 RBL_D VSS VSS VCELL VSS stack
XDUMMY15 RBL_D VSS VSS VCELL VSS stack

.ends
