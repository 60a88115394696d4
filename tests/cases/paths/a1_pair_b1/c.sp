* obtrace path deck: a1_pair_b1, view c, corner tt
* The cells are the view's own transistor netlists; the wires are the RC of the SPEF that OpenSTA
* reads. One copy of the path per edge at the path's input, in one transient.
.lib "@MODEL_LIB@" tt
.include "@NETLIST@"
* path_wires: RC of SPEF design pair (nets a, b),
* written by obtrace.spef.spice.to_subckt; values in ohm and farad
.subckt path_wires u1_Y u2_B1 b_quiet
V_u2_B1 u2_B1 u1_Y 0
C1 u1_Y 0 1.589749e-14
C2 b_quiet 0 1.589749e-14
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
