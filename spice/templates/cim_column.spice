* Compute-in-memory column with its virtual-ground read-out

.subckt cim_column VDD VSS IBIAS VBL RST SMP RWL[0] RWL[1] RWL[2] RWL[3] RWL[4] RWL[5] RWL[6]
+ RWL[7] RWL[8] RWL[9] RWL[10] RWL[11] RWL[12] RWL[13] RWL[14] RWL[15] WWL[0] WWL[1] WWL[2] WWL[3]
+ WWL[4] WWL[5] WWL[6] WWL[7] WWL[8] WWL[9] WWL[10] WWL[11] WWL[12] WWL[13] WWL[14] WWL[15] WBL
+ WBLB OUTP OUTN

* read-out, column and VCELL generator
XREADOUT RBL RBL_D OUTP OUTN VBL IBIAS RST SMP RWL[0] RWL[1] RWL[2] RWL[3] RWL[4] RWL[5] RWL[6]
+ RWL[7] RWL[8] RWL[9] RWL[10] RWL[11] RWL[12] RWL[13] RWL[14] RWL[15] ROW[0] ROW[1] ROW[2] ROW[3]
+ ROW[4] ROW[5] ROW[6] ROW[7] ROW[8] ROW[9] ROW[10] ROW[11] ROW[12] ROW[13] ROW[14] ROW[15]
+ VCELL_BIAS VDD VSS readout
XCOLUMN RBL RBL_D ROW[0] ROW[1] ROW[2] ROW[3] ROW[4] ROW[5] ROW[6] ROW[7] ROW[8] ROW[9] ROW[10]
+ ROW[11] ROW[12] ROW[13] ROW[14] ROW[15] WWL[0] WWL[1] WWL[2] WWL[3] WWL[4] WWL[5] WWL[6] WWL[7]
+ WWL[8] WWL[9] WWL[10] WWL[11] WWL[12] WWL[13] WWL[14] WWL[15] WBL WBLB VCELL VDD VSS column
XVCELL VCELL VCELL_BIAS VDD VSS vcell

.ends
