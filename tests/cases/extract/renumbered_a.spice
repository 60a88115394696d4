* obtrace test input for tests/test_resistance.py (composed as text, not made by Magic): one layout's
* resistors as two Magic runs may write them, with the sub-nodes Y.t0 and Y.t1 swapped and the
* resistors in another order (renumbered_b.spice); the inventory must match them resistor by resistor.
.subckt sample A Y VSS
X0 Y.t0 A.t0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y.t1 A.t1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
R0 A A.n0 150
R1 A.n0 A.t0 100
R2 A.n0 A.t1 110
R3 Y Y.t0 80
R4 Y Y.t1 2
R5 Y.t1 Y 1
.ends
