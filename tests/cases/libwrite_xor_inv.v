// Netlist over the cells of libwrite_small.json for the SDF COND test
module xor_inv (a, b, y);
  input a, b;
  output y;
  wire n;

  case_xor2_1 u_xor (.A(a), .B(b), .X(n));
  case_inv_1 u_inv (.A(n), .Y(y));
endmodule
