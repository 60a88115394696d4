* obtrace path deck: a1_pair_b1, view rcc, corner tt
* The cells are the view's own transistor netlists; the wires are the RC of the SPEF that OpenSTA
* reads. One copy of the path per edge at the path's input, in one transient.
.lib "@MODEL_LIB@" tt
.include "@NETLIST@"
* path_wires: RC of SPEF design pair (nets a, b),
* written by obtrace.spef.spice.to_subckt; values in ohm and farad
.subckt path_wires u1_Y u2_B1 b_quiet
R1 a_9 a_10 8.92907
R2 a_8 a_9 8.92907
R3 a_7 a_8 8.92907
R4 a_6 a_7 8.92907
R5 a_5 a_6 8.92907
R6 a_4 a_5 8.92907
R7 a_3 a_4 8.92907
R8 a_2 a_3 8.92907
R9 a_10 u2_B1 8.86657
R10 a_2 u1_Y 8.86657
R11 b_9 b_10 8.92907
R12 b_8 b_9 8.92907
R13 b_7 b_8 8.92907
R14 b_6 b_7 8.92907
R15 b_5 b_6 8.92907
R16 b_4 b_5 8.92907
R17 b_3 b_4 8.92907
R18 b_2 b_3 8.92907
R19 b_10 b_11 8.86657
R20 b_2 b_quiet 8.86657
C1 u1_Y 0 2.29154215e-16
C2 a_2 0 4.59923517e-16
C3 a_3 0 4.61539423e-16
C4 a_4 0 4.61539423e-16
C5 a_5 0 4.61539423e-16
C6 a_6 0 4.61539423e-16
C7 a_7 0 4.61539423e-16
C8 a_8 0 4.61539423e-16
C9 a_9 0 4.61539423e-16
C10 a_10 0 4.59923517e-16
C11 u2_B1 0 2.35615791e-16
C12 b_quiet 0 2.29154215e-16
C13 b_2 0 4.59923517e-16
C14 b_3 0 4.61539423e-16
C15 b_4 0 4.61539423e-16
C16 b_5 0 4.61539423e-16
C17 b_6 0 4.61539423e-16
C18 b_7 0 4.61539423e-16
C19 b_8 0 4.61539423e-16
C20 b_9 0 4.61539423e-16
C21 b_10 0 4.59923517e-16
C22 b_11 0 2.35615791e-16
CC1 b_quiet u1_Y 5.60156149e-16
CC2 a_2 b_2 1.1242603e-15
CC3 a_3 b_3 1.1282103e-15
CC4 a_4 b_4 1.1282103e-15
CC5 a_5 b_5 1.1282103e-15
CC6 a_6 b_6 1.1282103e-15
CC7 a_7 b_7 1.1282103e-15
CC8 a_8 b_8 1.1282103e-15
CC9 a_9 b_9 1.1282103e-15
CC10 a_10 b_10 1.1242603e-15
CC11 b_11 u2_B1 5.75951153e-16
.ends path_wires

.temp 25
.option method=gear
VVGND VGND 0 0
VVNB VNB 0 0
VVPB VPB 0 1.8
VVPWR VPWR 0 1.8
* copy 0: port in rises; b_quiet held at VGND
Vin0 in0 0 PULSE(0 1.8 1e-10 1.33333333e-10 1.33333333e-10 1 2)
Xu1_0 in0 VPWR VGND VGND VNB VPB VPWR a_drv0 sky130_fd_sc_hd__a21oi_1
Xw0 a_drv0 a_load0 VGND path_wires
Xu2_0 VGND VPWR a_load0 VGND VNB VPB VPWR out0 sky130_fd_sc_hd__a21oi_1
Cout0 out0 0 5e-15

* copy 1: port in falls; b_quiet held at VGND
Vin1 in1 0 PULSE(1.8 0 1e-10 1.33333333e-10 1.33333333e-10 1 2)
Xu1_1 in1 VPWR VGND VGND VNB VPB VPWR a_drv1 sky130_fd_sc_hd__a21oi_1
Xw1 a_drv1 a_load1 VGND path_wires
Xu2_1 VGND VPWR a_load1 VGND VNB VPB VPWR out1 sky130_fd_sc_hd__a21oi_1
Cout1 out1 0 5e-15

.tran 1e-12 4.23333333e-09
.control
set wr_singlescale
set wr_vecnames
run
wrdata wave.txt v(in0) v(a_drv0) v(a_load0) v(out0) v(in1) v(a_drv1) v(a_load1) v(out1)
quit
.endc
.end
