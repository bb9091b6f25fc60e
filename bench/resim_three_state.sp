* Independent re-simulation (flow/resim.tcl): the enable and disable arcs of a three-state cell, as the
* specification's section on three-state timing defines them (its table three_state: release_frac).
* Enable copies: the three_state pin driven through a kit buffer (flow/resim.tcl names it) from a ramp that
* starts high (output off), falls (on) and rises again; the output carries one load of the spec's index_2
* alone and starts floating at the rail opposite the one the cell then drives: an .ic on the output node
* sets that rail in the initial operating point, and nothing holds it after time 0.
* Disable copies: the pin driven from a ramp that starts low (on) and rises (off); an ideal source holds
* the output at the rail opposite the one the cell drives; flow/resim.tcl reads that source's current
* just before the edge and measures the time from the pin's delay threshold until the current has fallen
* to release_frac of it.
.lib {{MODELS}} {{SECTION}}
.include {{KIT_SPICE}}
.include {{NETLIST}}
.temp {{TEMP}}
.param vsup={{SUPPLY}}
.option minbreak=1e-15 chgtol=1e-16 trtol=1
vsupply vdd 0 {vsup}
vramp ramp 0 pwl(0 0 {{T_FIRST}} 0 {{T_FIRST_END}} {vsup} {{T_SECOND}} {vsup} {{T_SECOND_END}} 0)
vrampn rampn 0 pwl(0 {vsup} {{T_FIRST}} {vsup} {{T_FIRST_END}} 0 {{T_SECOND}} 0 {{T_SECOND_END}} {vsup})
{{COPIES}}
.control
tran 10p {{T_END}}
{{MEASURES}}
.endc
.end
