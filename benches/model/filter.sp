rajtxclock model fit: loop filter resistors and capacitors at the corner

* Every resistor and capacitor of the loop filter's netlist is copied here by the fit script, each on its own
* nodes with a 1 V source, so R comes from the operating point and C from a 1 MHz AC run.
@STIMULUS@

.control
set num_threads=1
@CONTROL@
.endc
.end
