* Driver edge for the characterization stimulus (flow/charlib.tcl, char::driver_shape).
* The kit's sg13g2_buf_1 drives 10 fF from a 50 ps linear ramp; its output edges, rising and falling, are
* normalised (time in units of their own 20-80 % slew, voltage as a fraction of the supply) and scaled to
* each slew of the Liberty table, so every arc of the kit's cells and the project's sees the same edge,
* shaped like a real driver's output (a linear ramp reads single-stage arcs 5-12 % fast).
.lib @MODELS@ @SECTION@
.include @KIT_SPICE@
.temp @TEMP@
.option minbreak=1e-15
VDD vdd 0 @SUPPLY@
VA a 0 PWL(0 0 0.1n 0 0.15n @SUPPLY@ 2n @SUPPLY@ 2.05n 0)
XDRV o a vdd 0 sg13g2_buf_1
CL o 0 10f
.control
tran 1p 4n 0 1p
wrdata shape.dat v(o)
.endc
.end
