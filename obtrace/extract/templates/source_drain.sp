* obtrace: the source/drain resistance that a model file gives a cell's devices (obtrace
* specification, §4.1). One instance of each distinct device of the cell's extracted netlist, as
* Magic wrote it, every terminal on node 0; one operating point, then ngspice prints each
* instance's nrs and nrd and its model's rsh, rdsmod and rgeomod. Filled in by
* obtrace.extract.resistance (placeholders between double braces).
.lib "{{model_lib}}" {{section}}
.temp {{temperature}}
{{devices}}
.control
op
echo OBTRACE-SHOW
show m : w l nrs nrd
echo OBTRACE-SHOWMOD
showmod m : rsh rdsmod rgeomod
echo OBTRACE-DONE
quit
.endc
.end
