* Leakage power in every input state (flow/charlib.tcl, char::leakage_deck). One copy of the cell per
* state, each with its own supply source; its inputs at 1 are tied to that source, so the source
* delivers the cell's supply current and the gate leakage of those inputs: P = -V * I(source) is the
* total power the Liberty counts (inputs at 0 sit at 0 V and take no power). An output the cell drives is
* unloaded; a three-state cell's output in a disabled state is held by the bus: tied to the copy's source
* when held at 1 (its current counts in the power) and to ground when held at 0 (0 V, no power).
* @TITLE@
.lib @MODELS@ @SECTION@
.include @NETLIST@
.temp @TEMP@
*@REPEAT@
VDD@K@ vdd@K@ 0 @SUPPLY@
X@K@ @PORTS@ @CELL@
*@END@
.control
op
*@REPEAT@
let leakage_@K@ = -@SUPPLY@ * i(VDD@K@)
print leakage_@K@
*@END@
.endc
.end
