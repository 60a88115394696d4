# obtrace: load the tech file that obtrace generated for this run (an rcc view's copy of the kit's
# tech file, obtrace.extract.resistance) in place of the one the kit's magicrc loaded. Goes first
# in the run's script, before load_cell.tcl.

if {[catch {tech load {@TECH@}} err]} { puts "OBTRACE-ERROR: tech load @TECH@ failed: $err"; quit -noprompt }
if {[tech name] != {@TECH_NAME@}} { puts "OBTRACE-ERROR: @TECH@ loaded as [tech name], not @TECH_NAME@"; quit -noprompt }
