// Test input of flow/held_arcs.tcl, on the cells of when.lib
module held_top(a, b, c, e, x_xor, x_mix, x_self, x_gate);
  input a, b, c, e;
  output x_xor, x_mix, x_self, x_gate;

  xor2 u_xor (.A(a), .B(b), .X(x_xor));
  mix3 u_mix (.A(a), .B(b), .C(c), .X(x_mix));
  self2 u_self (.A(a), .B(b), .X(x_self));
  gate3 u_gate (.A(a), .B(b), .E(e), .X(x_gate));
endmodule
