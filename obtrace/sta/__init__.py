"""OpenSTA (sta 3.1.0) stage: Tcl, Verilog, SDC and SPEF templates under templates/, strict
reading of OpenSTA's reports.

- path: a path of §8 over the parallel pair (write_design, time_path, sdc_as_read, sdc_mismatches);
- arcs: many arcs of one cell, each an instance of its own on a pi load, in one run (time_points), §9.2;
- sdf: the SDF written by OpenSTA and read back in a fresh run (roundtrip), §13;
- runner: running sta, failing on any Warning or Error line, and the report parsers;
- logic: Liberty function strings, to check that tied side inputs sensitise an arc.
"""
