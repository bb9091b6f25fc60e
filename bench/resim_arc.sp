* Independent re-simulation (flow/resim.tcl): timing arcs driven by a real driver.
* Each copy: a linear ramp -> a kit buffer (flow/resim.tcl names it) -> the cell's input pin; the output
* carries one load of the spec's index_2 (liberty table). The other inputs sit at the copy's state. The buffer
* sets the input edge; flow/resim.tcl reads the slew it made and interpolates the Liberty table there.
* Direction-free measures at the spec's thresholds (its liberty table: delay_threshold_pct, slew_lower_pct,
* slew_upper_pct): delays from the input's delay threshold to the output's next crossing of it, output
* transitions as |t(upper) - t(lower)|, levels before and between the edges for the sense.
.lib {{MODELS}} {{SECTION}}
.include {{KIT_SPICE}}
.include {{NETLIST}}
.temp {{TEMP}}
.param vsup={{SUPPLY}}
.option minbreak=1e-15 chgtol=1e-16 trtol=1
vsupply vdd 0 {vsup}
vramp ramp 0 pwl(0 0 {{T_RISE}} 0 {{T_RISE_END}} {vsup} {{T_FALL}} {vsup} {{T_FALL_END}} 0)
{{COPIES}}
.tran 10p {{T_END}}
.end
