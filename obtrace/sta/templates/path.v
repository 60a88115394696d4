// obtrace path (obtrace specification, §8): u1 drives net a (line A of the parallel met1
// pair) into u2, whose output drives port out; net b (line B of the pair) comes from port
// b_quiet and is held quiet. Side inputs are tied so that each arc is sensitised.
// Filled in by obtrace.sta.path.write_design.
module @TOP@ (in, b_quiet, out);
  input in;
  input b_quiet;
  output out;
  wire a;
  wire b;
  assign b = b_quiet;
  @U1_CELL@ u1 (@U1_PINS@, .@U1_OUTPUT@(a));
  @U2_CELL@ u2 (@U2_PINS@, .@U2_OUTPUT@(out));
endmodule
