* obtrace test input for tests/test_resistance.py (composed as text, not made by Magic): the netlist of
* renumbered_a.spice with every resistor 2% larger, Y.t0 and Y.t1 swapped and the resistors renumbered.
.subckt sample A Y VSS
X0 Y.t1 A.t0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y.t0 A.t1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
R0 A A.n0 153
R1 A.n0 A.t1 112.2
R2 A.n0 A.t0 102
R3 Y Y.t1 81.6
R4 Y.t0 Y 1.02
R5 Y Y.t0 2.04
.ends
