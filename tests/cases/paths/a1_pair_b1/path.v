// obtrace path (obtrace specification, §8): u1 drives net a (line A of the parallel met1
// pair) into u2, whose output drives port out; net b (line B of the pair) comes from port
// b_quiet and is held quiet. Side inputs are tied so that each arc is sensitised.
// Filled in by obtrace.sta.path.write_design.
module path (in, b_quiet, out);
  input in;
  input b_quiet;
  output out;
  wire a;
  wire b;
  assign b = b_quiet;
  sky130_fd_sc_hd__a21oi_1 u1 (.A1(in), .A2(1'b1), .B1(1'b0), .Y(a));
  sky130_fd_sc_hd__a21oi_1 u2 (.A1(1'b0), .A2(1'b1), .B1(a), .Y(out));
endmodule
