* Disable arc of a three-state cell at one input slew (flow/charlib.tcl, char::disable_deck; spec section
* "Three-state timing"). One copy of the cell: the three_state input, driven by an ideal source with the
* driver-shaped edge, goes from 0 (output on) to 1 (off); the other inputs sit at the arc's state, tied to
* the supply or to ground. An ideal source holds the output at the rail opposite the one the cell drives
* (the bus taken over by another driver), so the load does not enter. The run writes the input's voltage
* and that source's current; flow/charlib.tcl (char::disable_time) reads from them the input's slew and
* the time from the input's delay-threshold point until the current has fallen to the spec's
* release_frac of its value where the edge leaves its rail.
* Step settings as in char_delay.sp.
* @TITLE@
.lib @MODELS@ @SECTION@
.include @NETLIST@
.temp @TEMP@
.option minbreak=1e-15 chgtol=1e-16 trtol=1
VDD vdd 0 @SUPPLY@
VIN in 0 PWL(@PWL@)
X0 @PORTS@ @CELL@
VHOLD o0 0 @V_HOLD@
.control
set wr_singlescale
tran 20p @T_END@
wrdata disable.dat v(in) i(VHOLD)
.endc
.end
