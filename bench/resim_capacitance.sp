* Independent re-simulation (flow/resim.tcl): input capacitance. One copy of the cell for each input
* pin and each state of the other inputs, the pin driven by its own linear ramp, the output on the
* lightest load of the spec's index_2 for the cell's drive (flow/resim.tcl writes it); the charge the
* pin's source delivers over each edge and the settling after it, divided by the supply.
.lib {{MODELS}} {{SECTION}}
.include {{NETLIST}}
.temp {{TEMP}}
.param vsup={{SUPPLY}}
.option minbreak=1e-15 chgtol=1e-16 trtol=1
vsupply vdd 0 {vsup}
{{COPIES}}
.tran 10p {{T_END}}
.end
