* Delay and output transition of one timing arc at one input slew (flow/charlib.tcl, char::delay_deck).
* One copy of the cell per output load, all driven by one ideal source with the driver-shaped edge: the
* input rises (edge 1), every output settles, the input falls (edge 2). The other inputs sit at the
* arc's state, tied to the supply or to ground.
* Levels: @V_DELAY@ is the spec's delay_threshold_pct of the supply, @V_SLEW_LOWER@ and @V_SLEW_UPPER@ its
* slew_lower_pct and slew_upper_pct (spec table liberty), as the Liberty header states them.
* Step: tstep 20 ps with chgtol 1e-16 and trtol 1 lets the step control shorten the step at each edge;
* delays land within 0.4 ps and transitions within about 1 ps of a 1 ps fixed step, at about a third of
* the cost of a 5 ps fixed step.
* @TITLE@
.lib @MODELS@ @SECTION@
.include @NETLIST@
.temp @TEMP@
.option minbreak=1e-15 chgtol=1e-16 trtol=1
VDD vdd 0 @SUPPLY@
VIN in 0 PWL(@PWL@)
.meas tran in_slew_1 trig v(in) val=@V_SLEW_LOWER@ rise=1 targ v(in) val=@V_SLEW_UPPER@ rise=1
.meas tran in_slew_2 trig v(in) val=@V_SLEW_UPPER@ fall=1 targ v(in) val=@V_SLEW_LOWER@ fall=1
*@REPEAT@
X@K@ @PORTS@ @CELL@
C@K@ o@K@ 0 @LOAD@
.meas tran delay_1_@K@ trig v(in) val=@V_DELAY@ rise=1 targ v(o@K@) val=@V_DELAY@ @OUT1@=1
.meas tran slew_1_@K@ trig v(o@K@) val=@OUT1_FROM@ @OUT1@=1 targ v(o@K@) val=@OUT1_TO@ @OUT1@=1
.meas tran delay_2_@K@ trig v(in) val=@V_DELAY@ fall=1 targ v(o@K@) val=@V_DELAY@ @OUT2@=1
.meas tran slew_2_@K@ trig v(o@K@) val=@OUT2_FROM@ @OUT2@=1 targ v(o@K@) val=@OUT2_TO@ @OUT2@=1
.meas tran settled_1_@K@ find v(o@K@) at=@T_EDGE2@
.meas tran settled_2_@K@ find v(o@K@) at=@T_STOP@
*@END@
.tran 20p @T_END@
.end
