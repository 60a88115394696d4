* obtrace characterisation deck: {{title}}
* cell {{cell}}, view {{view}}, corner {{corner}}
* {{nunits}} arc edges, {{npoints}} points (input transition x output load), one transient each;
* the models are loaded once. Every input is a PWL source and every output drives a capacitor
* through a 0 V sense source; each point sets them with alter.
.lib "{{model_lib}}" {{section}}
.include "{{netlist}}"
.temp {{temperature}}
.option method=gear
{{supplies}}
{{input_sources}}
X1 {{ports}} {{cell}}
{{loads}}
.control
set wr_singlescale
set wr_vecnames
{{points}}
quit
.endc
.end
