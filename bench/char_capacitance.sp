* Input capacitance of one pin in every state of the other inputs (flow/charlib.tcl,
* char::capacitance_deck). One copy of the cell per state, each pin driven by its own source with the
* same driver-shaped edge so that each copy's charge is read apart: C = charge the source delivers
* from the start of an edge until the next one (the edge and the settling after it) / supply.
* The output carries the table's first load. Step settings as in char_delay.sp.
* @TITLE@
.lib @MODELS@ @SECTION@
.include @NETLIST@
.temp @TEMP@
.option minbreak=1e-15 chgtol=1e-16 trtol=1
VDD vdd 0 @SUPPLY@
*@REPEAT@
VIN@K@ in@K@ 0 PWL(@PWL@)
X@K@ @PORTS@ @CELL@
C@K@ o@K@ 0 @LOAD@
.meas tran charge_1_@K@ integ i(VIN@K@) from=@T_EDGE1@ to=@T_EDGE2@
.meas tran charge_2_@K@ integ i(VIN@K@) from=@T_EDGE2@ to=@T_STOP@
*@END@
.tran 20p @T_END@
.end
