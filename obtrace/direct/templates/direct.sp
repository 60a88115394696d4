* obtrace direct-run deck, built apart from the characterisation deck: the cell once per related
* pin and side-input state, side inputs tied to the rails, the related pin driven by a PULSE
* source, a pi load on the output; crossings are found in the written waveforms, not by .measure.
* {{title}}: cell {{cell}}, view {{view}}, corner {{corner}}
.lib "{{model_lib}}" {{section}}
.include "{{netlist}}"
.temp {{temperature}}
.option method=gear
{{supplies}}
{{copies}}
.control
set wr_singlescale
set wr_vecnames
{{shots}}
quit
.endc
.end
