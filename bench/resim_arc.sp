* Independent re-simulation (flow/resim.tcl): timing arcs driven by a real driver.
* Each copy: a linear ramp -> a kit buffer (flow/resim.tcl names it) -> the cell's input pin; the output
* carries one load of the Liberty's index_2. The other inputs sit at the copy's state. The buffer
* sets the input edge; flow/resim.tcl reads the slew it made and interpolates the Liberty table there.
* Direction-free measures: delays from the input's 50 % to the output's next 50 % crossing, output
* transitions as |t(80 %) - t(20 %)|, levels before and between the edges for the sense.
.lib {{MODELS}} {{SECTION}}
.include {{KIT_SPICE}}
.include {{NETLIST}}
.temp {{TEMP}}
.param vsup={{SUPPLY}}
.option minbreak=1e-15 chgtol=1e-16 trtol=1
vsupply vdd 0 {vsup}
vramp ramp 0 pwl(0 0 0.2n 0 0.25n {vsup} {{T_FALL}} {vsup} {{T_FALL_END}} 0)
{{COPIES}}
.tran 10p {{T_END}}
.end
