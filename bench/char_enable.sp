* Enable arc of a three-state cell at one input slew (flow/charlib.tcl, char::enable_deck; spec section
* "Three-state timing"). One copy of the cell per output load, all driven by one ideal source with the
* driver-shaped edge: the three_state input goes from 1 (output off) to 0 (on). The other inputs sit at
* the arc's state, tied to the supply or to ground. Each output carries only the table's load and starts
* floating at the rail opposite the one it goes to: `.ic` holds it there for the operating point that
* starts the run and lets it go at time 0, with the cell off; the edge then turns the cell on.
* Levels: @V_DELAY@ is the spec's delay_threshold_pct of the supply, @V_SLEW_LOWER@ and @V_SLEW_UPPER@ its
* slew_lower_pct and slew_upper_pct (spec table liberty), as for a combinational arc.
* Step settings as in char_delay.sp.
* @TITLE@
.lib @MODELS@ @SECTION@
.include @NETLIST@
.temp @TEMP@
.option minbreak=1e-15 chgtol=1e-16 trtol=1
VDD vdd 0 @SUPPLY@
VIN in 0 PWL(@PWL@)
.meas tran in_slew trig v(in) val=@IN_SLEW_FROM@ @IN@=1 targ v(in) val=@IN_SLEW_TO@ @IN@=1
*@REPEAT@
X@K@ @PORTS@ @CELL@
C@K@ o@K@ 0 @LOAD@
.ic v(o@K@)=@V_START@
.meas tran delay_@K@ trig v(in) val=@V_DELAY@ @IN@=1 targ v(o@K@) val=@V_DELAY@ @OUT@=1
.meas tran slew_@K@ trig v(o@K@) val=@OUT_FROM@ @OUT@=1 targ v(o@K@) val=@OUT_TO@ @OUT@=1
.meas tran start_@K@ find v(o@K@) at=@T_START@
.meas tran settled_@K@ find v(o@K@) at=@T_STOP@
*@END@
.tran 20p @T_END@
.end
