// One stage as on the paths: an inv_1 driving four inv_1, each of which drives four more.
module one_stage (
  input in
);
  wire n1;
  wire y0, y1, y2, y3;
  wire z00, z01, z02, z03;
  wire z10, z11, z12, z13;
  wire z20, z21, z22, z23;
  wire z30, z31, z32, z33;

  sg13g2_inv_1 u_driver (.A(in), .Y(n1));
  sg13g2_inv_1 u_load0 (.A(n1), .Y(y0));
  sg13g2_inv_1 u_next00 (.A(y0), .Y(z00));
  sg13g2_inv_1 u_next01 (.A(y0), .Y(z01));
  sg13g2_inv_1 u_next02 (.A(y0), .Y(z02));
  sg13g2_inv_1 u_next03 (.A(y0), .Y(z03));
  sg13g2_inv_1 u_load1 (.A(n1), .Y(y1));
  sg13g2_inv_1 u_next10 (.A(y1), .Y(z10));
  sg13g2_inv_1 u_next11 (.A(y1), .Y(z11));
  sg13g2_inv_1 u_next12 (.A(y1), .Y(z12));
  sg13g2_inv_1 u_next13 (.A(y1), .Y(z13));
  sg13g2_inv_1 u_load2 (.A(n1), .Y(y2));
  sg13g2_inv_1 u_next20 (.A(y2), .Y(z20));
  sg13g2_inv_1 u_next21 (.A(y2), .Y(z21));
  sg13g2_inv_1 u_next22 (.A(y2), .Y(z22));
  sg13g2_inv_1 u_next23 (.A(y2), .Y(z23));
  sg13g2_inv_1 u_load3 (.A(n1), .Y(y3));
  sg13g2_inv_1 u_next30 (.A(y3), .Y(z30));
  sg13g2_inv_1 u_next31 (.A(y3), .Y(z31));
  sg13g2_inv_1 u_next32 (.A(y3), .Y(z32));
  sg13g2_inv_1 u_next33 (.A(y3), .Y(z33));
endmodule
