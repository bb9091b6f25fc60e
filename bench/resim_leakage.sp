* Independent re-simulation (flow/resim.tcl): leakage power. One copy of the cell per input state, every
* pin of it on its own source (supply and each input); flow/resim.tcl sums -V * I over all of a copy's
* sources.
.lib {{MODELS}} {{SECTION}}
.include {{NETLIST}}
.temp {{TEMP}}
{{COPIES}}
.control
op
{{PRINTS}}
.endc
.end
