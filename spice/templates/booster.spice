* Gate booster
* While ON is low the gate sits at VSS and both top plates at the reference. When ON rises the
* bottom plate goes to VDD and the pass device shares the top plate with the gate, which lands a
* little below the reference plus VDD. The reference is VBL once READY is high and VSS before, so
* that at power-up the gate comes up only to about VDD.

.subckt {name} ON READY GATE VBL VDD VSS

* invert the enable and the ready flag
XOFFN OFF ON VSS VSS sky130_fd_pr__nfet_01v8 W={inverter_n_width} L={logic_length} nf=1
XOFFP OFF ON VDD VDD sky130_fd_pr__pfet_01v8 W={inverter_p_width} L={logic_length} nf=1
XHOLDN HOLD READY VSS VSS sky130_fd_pr__nfet_01v8 W={inverter_n_width} L={logic_length} nf=1
XHOLDP HOLD READY VDD VDD sky130_fd_pr__pfet_01v8 W={inverter_p_width} L={logic_length} nf=1

* drive the boost capacitor one stage after the pump capacitor
XBOTTOMN BOOST_BOTTOM OFF VSS VSS sky130_fd_pr__nfet_01v8 W={driver_n_width} L={logic_length} nf=1
XBOTTOMP BOOST_BOTTOM OFF VDD VDD sky130_fd_pr__pfet_01v8 W={driver_p_width} L={logic_length} nf=1

* Drive the pump capacitor with a weak pull-up, so that at turn-off its bottom plate rises only
* after the boost capacitor's has fallen.
XPUMPN PUMP_BOTTOM ON VSS VSS sky130_fd_pr__nfet_01v8 W={pump_driver_n_width} L={logic_length} nf=1
XPUMPP PUMP_BOTTOM ON VDD VDD sky130_fd_pr__pfet_01v8 W={pump_driver_p_width} L={logic_length} nf=1

* Use MIM capacitors. About VBL sits across them in both states, near where a MOS capacitor's
* value moves most, and the bottom plate's parasitic then loads the driver instead of the boosted node.
XBOOST BOOST_TOP BOOST_BOTTOM sky130_fd_pr__cap_mim_m3_1 W={capacitor_side} L={capacitor_side}
XPUMP PUMP_TOP PUMP_BOTTOM sky130_fd_pr__cap_mim_m3_1 W={pump_capacitor_side} L={pump_capacitor_side}

* pass the top plate to the gate, well on the top plate
XPASS GATE REFERENCE BOOST_TOP BOOST_TOP sky130_fd_pr__pfet_01v8 W={pass_width} L={switch_length} nf=1

* The nfets below sit in isolated p-wells in deep n-well. A body at VSS would put the boosted
* level across their drain junctions.

* discharge the gate into the bottom plate
XDISCHARGE GATE VDD BOOST_BOTTOM BOOST_BOTTOM sky130_fd_pr__nfet_01v8 W={discharge_width} L={switch_length} nf=1

* precharge both top plates to the reference, each gated by the other
XPRECHARGE BOOST_TOP PUMP_TOP REFERENCE REFERENCE sky130_fd_pr__nfet_01v8 W={precharge_width} L={switch_length} nf=1
XPUMPPRECHARGE PUMP_TOP BOOST_TOP REFERENCE REFERENCE sky130_fd_pr__nfet_01v8 W={precharge_width} L={switch_length} nf=1

* Pass VBL to the reference while either top plate is boosted. Before READY the clear device
* holds the reference near VSS against these two, which are long to keep that current small.
XREFERENCEBOOST VBL BOOST_TOP REFERENCE REFERENCE sky130_fd_pr__nfet_01v8 W={reference_width} L={reference_length} nf=1
XREFERENCEPUMP VBL PUMP_TOP REFERENCE REFERENCE sky130_fd_pr__nfet_01v8 W={reference_width} L={reference_length} nf=1
XCLEAR REFERENCE HOLD VSS VSS sky130_fd_pr__nfet_01v8 W={clear_width} L={logic_length} nf=1

.ends
