// One stage as on the paths: an inv_1 driving four inv_1, one of which drives four more.
module one_stage (
  input in
);
  wire n1, n2;
  wire y1, y2, y3, z0, z1, z2, z3;

  sg13g2_inv_1 u_driver (.A(in), .Y(n1));
  sg13g2_inv_1 u_load0 (.A(n1), .Y(n2));
  sg13g2_inv_1 u_load1 (.A(n1), .Y(y1));
  sg13g2_inv_1 u_load2 (.A(n1), .Y(y2));
  sg13g2_inv_1 u_load3 (.A(n1), .Y(y3));
  sg13g2_inv_1 u_next0 (.A(n2), .Y(z0));
  sg13g2_inv_1 u_next1 (.A(n2), .Y(z1));
  sg13g2_inv_1 u_next2 (.A(n2), .Y(z2));
  sg13g2_inv_1 u_next3 (.A(n2), .Y(z3));
endmodule
