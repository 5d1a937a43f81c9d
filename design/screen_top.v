// Timed paths for the Qcrit screen. Each gate is its own module with
// keep_hierarchy so that ABC maps it alone and cannot fold the chain; the
// flow flattens the netlist after mapping. Every internal path net drives the
// next stage and three inv_1 loads, and every load drives four inv_1 of its own
// whose outputs are left open, so that each receiver on a path net drives
// something as it would in a real netlist.

(* keep_hierarchy *)
module screen_inv (
  input  a,
  output y
);
  assign y = ~a;
endmodule

(* keep_hierarchy *)
module screen_nand2 (
  input  a,
  input  b,
  output y
);
  assign y = ~(a & b);
endmodule

(* keep_hierarchy *)
module screen_nor2 (
  input  a,
  input  b,
  output y
);
  assign y = ~(a | b);
endmodule

(* keep_hierarchy *)
module screen_xor2 (
  input  a,
  input  b,
  output y
);
  assign y = a ^ b;
endmodule

module screen_top (
  input  inv_in,
  output inv_out,
  input  nn_in,
  input  nn_side1,
  input  nn_side2,
  input  nn_side3,
  output nn_out,
  input  xor_in,
  input  xor_side1,
  input  xor_side2,
  output xor_out
);
  // inv_chain
  (* keep *) wire inv_n1, inv_n2, inv_n3;
  (* keep *) wire inv_n1_load0_y, inv_n1_load1_y, inv_n1_load2_y;
  (* keep *) wire inv_n2_load0_y, inv_n2_load1_y, inv_n2_load2_y;
  (* keep *) wire inv_n3_load0_y, inv_n3_load1_y, inv_n3_load2_y;

  screen_inv inv_stage1 (.a(inv_in), .y(inv_n1));
  screen_inv inv_stage2 (.a(inv_n1), .y(inv_n2));
  screen_inv inv_stage3 (.a(inv_n2), .y(inv_n3));
  screen_inv inv_stage4 (.a(inv_n3), .y(inv_out));

  (* keep *) screen_inv inv_n1_load0 (.a(inv_n1), .y(inv_n1_load0_y));
  (* keep *) wire inv_n1_load0_fan0_y, inv_n1_load0_fan1_y, inv_n1_load0_fan2_y, inv_n1_load0_fan3_y;
  (* keep *) screen_inv inv_n1_load0_fan0 (.a(inv_n1_load0_y), .y(inv_n1_load0_fan0_y));
  (* keep *) screen_inv inv_n1_load0_fan1 (.a(inv_n1_load0_y), .y(inv_n1_load0_fan1_y));
  (* keep *) screen_inv inv_n1_load0_fan2 (.a(inv_n1_load0_y), .y(inv_n1_load0_fan2_y));
  (* keep *) screen_inv inv_n1_load0_fan3 (.a(inv_n1_load0_y), .y(inv_n1_load0_fan3_y));
  (* keep *) screen_inv inv_n1_load1 (.a(inv_n1), .y(inv_n1_load1_y));
  (* keep *) wire inv_n1_load1_fan0_y, inv_n1_load1_fan1_y, inv_n1_load1_fan2_y, inv_n1_load1_fan3_y;
  (* keep *) screen_inv inv_n1_load1_fan0 (.a(inv_n1_load1_y), .y(inv_n1_load1_fan0_y));
  (* keep *) screen_inv inv_n1_load1_fan1 (.a(inv_n1_load1_y), .y(inv_n1_load1_fan1_y));
  (* keep *) screen_inv inv_n1_load1_fan2 (.a(inv_n1_load1_y), .y(inv_n1_load1_fan2_y));
  (* keep *) screen_inv inv_n1_load1_fan3 (.a(inv_n1_load1_y), .y(inv_n1_load1_fan3_y));
  (* keep *) screen_inv inv_n1_load2 (.a(inv_n1), .y(inv_n1_load2_y));
  (* keep *) wire inv_n1_load2_fan0_y, inv_n1_load2_fan1_y, inv_n1_load2_fan2_y, inv_n1_load2_fan3_y;
  (* keep *) screen_inv inv_n1_load2_fan0 (.a(inv_n1_load2_y), .y(inv_n1_load2_fan0_y));
  (* keep *) screen_inv inv_n1_load2_fan1 (.a(inv_n1_load2_y), .y(inv_n1_load2_fan1_y));
  (* keep *) screen_inv inv_n1_load2_fan2 (.a(inv_n1_load2_y), .y(inv_n1_load2_fan2_y));
  (* keep *) screen_inv inv_n1_load2_fan3 (.a(inv_n1_load2_y), .y(inv_n1_load2_fan3_y));
  (* keep *) screen_inv inv_n2_load0 (.a(inv_n2), .y(inv_n2_load0_y));
  (* keep *) wire inv_n2_load0_fan0_y, inv_n2_load0_fan1_y, inv_n2_load0_fan2_y, inv_n2_load0_fan3_y;
  (* keep *) screen_inv inv_n2_load0_fan0 (.a(inv_n2_load0_y), .y(inv_n2_load0_fan0_y));
  (* keep *) screen_inv inv_n2_load0_fan1 (.a(inv_n2_load0_y), .y(inv_n2_load0_fan1_y));
  (* keep *) screen_inv inv_n2_load0_fan2 (.a(inv_n2_load0_y), .y(inv_n2_load0_fan2_y));
  (* keep *) screen_inv inv_n2_load0_fan3 (.a(inv_n2_load0_y), .y(inv_n2_load0_fan3_y));
  (* keep *) screen_inv inv_n2_load1 (.a(inv_n2), .y(inv_n2_load1_y));
  (* keep *) wire inv_n2_load1_fan0_y, inv_n2_load1_fan1_y, inv_n2_load1_fan2_y, inv_n2_load1_fan3_y;
  (* keep *) screen_inv inv_n2_load1_fan0 (.a(inv_n2_load1_y), .y(inv_n2_load1_fan0_y));
  (* keep *) screen_inv inv_n2_load1_fan1 (.a(inv_n2_load1_y), .y(inv_n2_load1_fan1_y));
  (* keep *) screen_inv inv_n2_load1_fan2 (.a(inv_n2_load1_y), .y(inv_n2_load1_fan2_y));
  (* keep *) screen_inv inv_n2_load1_fan3 (.a(inv_n2_load1_y), .y(inv_n2_load1_fan3_y));
  (* keep *) screen_inv inv_n2_load2 (.a(inv_n2), .y(inv_n2_load2_y));
  (* keep *) wire inv_n2_load2_fan0_y, inv_n2_load2_fan1_y, inv_n2_load2_fan2_y, inv_n2_load2_fan3_y;
  (* keep *) screen_inv inv_n2_load2_fan0 (.a(inv_n2_load2_y), .y(inv_n2_load2_fan0_y));
  (* keep *) screen_inv inv_n2_load2_fan1 (.a(inv_n2_load2_y), .y(inv_n2_load2_fan1_y));
  (* keep *) screen_inv inv_n2_load2_fan2 (.a(inv_n2_load2_y), .y(inv_n2_load2_fan2_y));
  (* keep *) screen_inv inv_n2_load2_fan3 (.a(inv_n2_load2_y), .y(inv_n2_load2_fan3_y));
  (* keep *) screen_inv inv_n3_load0 (.a(inv_n3), .y(inv_n3_load0_y));
  (* keep *) wire inv_n3_load0_fan0_y, inv_n3_load0_fan1_y, inv_n3_load0_fan2_y, inv_n3_load0_fan3_y;
  (* keep *) screen_inv inv_n3_load0_fan0 (.a(inv_n3_load0_y), .y(inv_n3_load0_fan0_y));
  (* keep *) screen_inv inv_n3_load0_fan1 (.a(inv_n3_load0_y), .y(inv_n3_load0_fan1_y));
  (* keep *) screen_inv inv_n3_load0_fan2 (.a(inv_n3_load0_y), .y(inv_n3_load0_fan2_y));
  (* keep *) screen_inv inv_n3_load0_fan3 (.a(inv_n3_load0_y), .y(inv_n3_load0_fan3_y));
  (* keep *) screen_inv inv_n3_load1 (.a(inv_n3), .y(inv_n3_load1_y));
  (* keep *) wire inv_n3_load1_fan0_y, inv_n3_load1_fan1_y, inv_n3_load1_fan2_y, inv_n3_load1_fan3_y;
  (* keep *) screen_inv inv_n3_load1_fan0 (.a(inv_n3_load1_y), .y(inv_n3_load1_fan0_y));
  (* keep *) screen_inv inv_n3_load1_fan1 (.a(inv_n3_load1_y), .y(inv_n3_load1_fan1_y));
  (* keep *) screen_inv inv_n3_load1_fan2 (.a(inv_n3_load1_y), .y(inv_n3_load1_fan2_y));
  (* keep *) screen_inv inv_n3_load1_fan3 (.a(inv_n3_load1_y), .y(inv_n3_load1_fan3_y));
  (* keep *) screen_inv inv_n3_load2 (.a(inv_n3), .y(inv_n3_load2_y));
  (* keep *) wire inv_n3_load2_fan0_y, inv_n3_load2_fan1_y, inv_n3_load2_fan2_y, inv_n3_load2_fan3_y;
  (* keep *) screen_inv inv_n3_load2_fan0 (.a(inv_n3_load2_y), .y(inv_n3_load2_fan0_y));
  (* keep *) screen_inv inv_n3_load2_fan1 (.a(inv_n3_load2_y), .y(inv_n3_load2_fan1_y));
  (* keep *) screen_inv inv_n3_load2_fan2 (.a(inv_n3_load2_y), .y(inv_n3_load2_fan2_y));
  (* keep *) screen_inv inv_n3_load2_fan3 (.a(inv_n3_load2_y), .y(inv_n3_load2_fan3_y));

  // nand_nor
  (* keep *) wire nn_n1, nn_n2, nn_n3;
  (* keep *) wire nn_n1_load0_y, nn_n1_load1_y, nn_n1_load2_y;
  (* keep *) wire nn_n2_load0_y, nn_n2_load1_y, nn_n2_load2_y;
  (* keep *) wire nn_n3_load0_y, nn_n3_load1_y, nn_n3_load2_y;

  screen_nand2 nn_stage1 (.a(nn_in), .b(nn_side1), .y(nn_n1));
  screen_nor2  nn_stage2 (.a(nn_n1), .b(nn_side2), .y(nn_n2));
  screen_nand2 nn_stage3 (.a(nn_n2), .b(nn_side3), .y(nn_n3));
  screen_inv   nn_stage4 (.a(nn_n3), .y(nn_out));

  (* keep *) screen_inv nn_n1_load0 (.a(nn_n1), .y(nn_n1_load0_y));
  (* keep *) wire nn_n1_load0_fan0_y, nn_n1_load0_fan1_y, nn_n1_load0_fan2_y, nn_n1_load0_fan3_y;
  (* keep *) screen_inv nn_n1_load0_fan0 (.a(nn_n1_load0_y), .y(nn_n1_load0_fan0_y));
  (* keep *) screen_inv nn_n1_load0_fan1 (.a(nn_n1_load0_y), .y(nn_n1_load0_fan1_y));
  (* keep *) screen_inv nn_n1_load0_fan2 (.a(nn_n1_load0_y), .y(nn_n1_load0_fan2_y));
  (* keep *) screen_inv nn_n1_load0_fan3 (.a(nn_n1_load0_y), .y(nn_n1_load0_fan3_y));
  (* keep *) screen_inv nn_n1_load1 (.a(nn_n1), .y(nn_n1_load1_y));
  (* keep *) wire nn_n1_load1_fan0_y, nn_n1_load1_fan1_y, nn_n1_load1_fan2_y, nn_n1_load1_fan3_y;
  (* keep *) screen_inv nn_n1_load1_fan0 (.a(nn_n1_load1_y), .y(nn_n1_load1_fan0_y));
  (* keep *) screen_inv nn_n1_load1_fan1 (.a(nn_n1_load1_y), .y(nn_n1_load1_fan1_y));
  (* keep *) screen_inv nn_n1_load1_fan2 (.a(nn_n1_load1_y), .y(nn_n1_load1_fan2_y));
  (* keep *) screen_inv nn_n1_load1_fan3 (.a(nn_n1_load1_y), .y(nn_n1_load1_fan3_y));
  (* keep *) screen_inv nn_n1_load2 (.a(nn_n1), .y(nn_n1_load2_y));
  (* keep *) wire nn_n1_load2_fan0_y, nn_n1_load2_fan1_y, nn_n1_load2_fan2_y, nn_n1_load2_fan3_y;
  (* keep *) screen_inv nn_n1_load2_fan0 (.a(nn_n1_load2_y), .y(nn_n1_load2_fan0_y));
  (* keep *) screen_inv nn_n1_load2_fan1 (.a(nn_n1_load2_y), .y(nn_n1_load2_fan1_y));
  (* keep *) screen_inv nn_n1_load2_fan2 (.a(nn_n1_load2_y), .y(nn_n1_load2_fan2_y));
  (* keep *) screen_inv nn_n1_load2_fan3 (.a(nn_n1_load2_y), .y(nn_n1_load2_fan3_y));
  (* keep *) screen_inv nn_n2_load0 (.a(nn_n2), .y(nn_n2_load0_y));
  (* keep *) wire nn_n2_load0_fan0_y, nn_n2_load0_fan1_y, nn_n2_load0_fan2_y, nn_n2_load0_fan3_y;
  (* keep *) screen_inv nn_n2_load0_fan0 (.a(nn_n2_load0_y), .y(nn_n2_load0_fan0_y));
  (* keep *) screen_inv nn_n2_load0_fan1 (.a(nn_n2_load0_y), .y(nn_n2_load0_fan1_y));
  (* keep *) screen_inv nn_n2_load0_fan2 (.a(nn_n2_load0_y), .y(nn_n2_load0_fan2_y));
  (* keep *) screen_inv nn_n2_load0_fan3 (.a(nn_n2_load0_y), .y(nn_n2_load0_fan3_y));
  (* keep *) screen_inv nn_n2_load1 (.a(nn_n2), .y(nn_n2_load1_y));
  (* keep *) wire nn_n2_load1_fan0_y, nn_n2_load1_fan1_y, nn_n2_load1_fan2_y, nn_n2_load1_fan3_y;
  (* keep *) screen_inv nn_n2_load1_fan0 (.a(nn_n2_load1_y), .y(nn_n2_load1_fan0_y));
  (* keep *) screen_inv nn_n2_load1_fan1 (.a(nn_n2_load1_y), .y(nn_n2_load1_fan1_y));
  (* keep *) screen_inv nn_n2_load1_fan2 (.a(nn_n2_load1_y), .y(nn_n2_load1_fan2_y));
  (* keep *) screen_inv nn_n2_load1_fan3 (.a(nn_n2_load1_y), .y(nn_n2_load1_fan3_y));
  (* keep *) screen_inv nn_n2_load2 (.a(nn_n2), .y(nn_n2_load2_y));
  (* keep *) wire nn_n2_load2_fan0_y, nn_n2_load2_fan1_y, nn_n2_load2_fan2_y, nn_n2_load2_fan3_y;
  (* keep *) screen_inv nn_n2_load2_fan0 (.a(nn_n2_load2_y), .y(nn_n2_load2_fan0_y));
  (* keep *) screen_inv nn_n2_load2_fan1 (.a(nn_n2_load2_y), .y(nn_n2_load2_fan1_y));
  (* keep *) screen_inv nn_n2_load2_fan2 (.a(nn_n2_load2_y), .y(nn_n2_load2_fan2_y));
  (* keep *) screen_inv nn_n2_load2_fan3 (.a(nn_n2_load2_y), .y(nn_n2_load2_fan3_y));
  (* keep *) screen_inv nn_n3_load0 (.a(nn_n3), .y(nn_n3_load0_y));
  (* keep *) wire nn_n3_load0_fan0_y, nn_n3_load0_fan1_y, nn_n3_load0_fan2_y, nn_n3_load0_fan3_y;
  (* keep *) screen_inv nn_n3_load0_fan0 (.a(nn_n3_load0_y), .y(nn_n3_load0_fan0_y));
  (* keep *) screen_inv nn_n3_load0_fan1 (.a(nn_n3_load0_y), .y(nn_n3_load0_fan1_y));
  (* keep *) screen_inv nn_n3_load0_fan2 (.a(nn_n3_load0_y), .y(nn_n3_load0_fan2_y));
  (* keep *) screen_inv nn_n3_load0_fan3 (.a(nn_n3_load0_y), .y(nn_n3_load0_fan3_y));
  (* keep *) screen_inv nn_n3_load1 (.a(nn_n3), .y(nn_n3_load1_y));
  (* keep *) wire nn_n3_load1_fan0_y, nn_n3_load1_fan1_y, nn_n3_load1_fan2_y, nn_n3_load1_fan3_y;
  (* keep *) screen_inv nn_n3_load1_fan0 (.a(nn_n3_load1_y), .y(nn_n3_load1_fan0_y));
  (* keep *) screen_inv nn_n3_load1_fan1 (.a(nn_n3_load1_y), .y(nn_n3_load1_fan1_y));
  (* keep *) screen_inv nn_n3_load1_fan2 (.a(nn_n3_load1_y), .y(nn_n3_load1_fan2_y));
  (* keep *) screen_inv nn_n3_load1_fan3 (.a(nn_n3_load1_y), .y(nn_n3_load1_fan3_y));
  (* keep *) screen_inv nn_n3_load2 (.a(nn_n3), .y(nn_n3_load2_y));
  (* keep *) wire nn_n3_load2_fan0_y, nn_n3_load2_fan1_y, nn_n3_load2_fan2_y, nn_n3_load2_fan3_y;
  (* keep *) screen_inv nn_n3_load2_fan0 (.a(nn_n3_load2_y), .y(nn_n3_load2_fan0_y));
  (* keep *) screen_inv nn_n3_load2_fan1 (.a(nn_n3_load2_y), .y(nn_n3_load2_fan1_y));
  (* keep *) screen_inv nn_n3_load2_fan2 (.a(nn_n3_load2_y), .y(nn_n3_load2_fan2_y));
  (* keep *) screen_inv nn_n3_load2_fan3 (.a(nn_n3_load2_y), .y(nn_n3_load2_fan3_y));

  // xor_path
  (* keep *) wire xor_n1, xor_n2;
  (* keep *) wire xor_n1_load0_y, xor_n1_load1_y, xor_n1_load2_y;
  (* keep *) wire xor_n2_load0_y, xor_n2_load1_y, xor_n2_load2_y;

  screen_xor2 xor_stage1 (.a(xor_in), .b(xor_side1), .y(xor_n1));
  screen_xor2 xor_stage2 (.a(xor_n1), .b(xor_side2), .y(xor_n2));
  screen_inv  xor_stage3 (.a(xor_n2), .y(xor_out));

  (* keep *) screen_inv xor_n1_load0 (.a(xor_n1), .y(xor_n1_load0_y));
  (* keep *) wire xor_n1_load0_fan0_y, xor_n1_load0_fan1_y, xor_n1_load0_fan2_y, xor_n1_load0_fan3_y;
  (* keep *) screen_inv xor_n1_load0_fan0 (.a(xor_n1_load0_y), .y(xor_n1_load0_fan0_y));
  (* keep *) screen_inv xor_n1_load0_fan1 (.a(xor_n1_load0_y), .y(xor_n1_load0_fan1_y));
  (* keep *) screen_inv xor_n1_load0_fan2 (.a(xor_n1_load0_y), .y(xor_n1_load0_fan2_y));
  (* keep *) screen_inv xor_n1_load0_fan3 (.a(xor_n1_load0_y), .y(xor_n1_load0_fan3_y));
  (* keep *) screen_inv xor_n1_load1 (.a(xor_n1), .y(xor_n1_load1_y));
  (* keep *) wire xor_n1_load1_fan0_y, xor_n1_load1_fan1_y, xor_n1_load1_fan2_y, xor_n1_load1_fan3_y;
  (* keep *) screen_inv xor_n1_load1_fan0 (.a(xor_n1_load1_y), .y(xor_n1_load1_fan0_y));
  (* keep *) screen_inv xor_n1_load1_fan1 (.a(xor_n1_load1_y), .y(xor_n1_load1_fan1_y));
  (* keep *) screen_inv xor_n1_load1_fan2 (.a(xor_n1_load1_y), .y(xor_n1_load1_fan2_y));
  (* keep *) screen_inv xor_n1_load1_fan3 (.a(xor_n1_load1_y), .y(xor_n1_load1_fan3_y));
  (* keep *) screen_inv xor_n1_load2 (.a(xor_n1), .y(xor_n1_load2_y));
  (* keep *) wire xor_n1_load2_fan0_y, xor_n1_load2_fan1_y, xor_n1_load2_fan2_y, xor_n1_load2_fan3_y;
  (* keep *) screen_inv xor_n1_load2_fan0 (.a(xor_n1_load2_y), .y(xor_n1_load2_fan0_y));
  (* keep *) screen_inv xor_n1_load2_fan1 (.a(xor_n1_load2_y), .y(xor_n1_load2_fan1_y));
  (* keep *) screen_inv xor_n1_load2_fan2 (.a(xor_n1_load2_y), .y(xor_n1_load2_fan2_y));
  (* keep *) screen_inv xor_n1_load2_fan3 (.a(xor_n1_load2_y), .y(xor_n1_load2_fan3_y));
  (* keep *) screen_inv xor_n2_load0 (.a(xor_n2), .y(xor_n2_load0_y));
  (* keep *) wire xor_n2_load0_fan0_y, xor_n2_load0_fan1_y, xor_n2_load0_fan2_y, xor_n2_load0_fan3_y;
  (* keep *) screen_inv xor_n2_load0_fan0 (.a(xor_n2_load0_y), .y(xor_n2_load0_fan0_y));
  (* keep *) screen_inv xor_n2_load0_fan1 (.a(xor_n2_load0_y), .y(xor_n2_load0_fan1_y));
  (* keep *) screen_inv xor_n2_load0_fan2 (.a(xor_n2_load0_y), .y(xor_n2_load0_fan2_y));
  (* keep *) screen_inv xor_n2_load0_fan3 (.a(xor_n2_load0_y), .y(xor_n2_load0_fan3_y));
  (* keep *) screen_inv xor_n2_load1 (.a(xor_n2), .y(xor_n2_load1_y));
  (* keep *) wire xor_n2_load1_fan0_y, xor_n2_load1_fan1_y, xor_n2_load1_fan2_y, xor_n2_load1_fan3_y;
  (* keep *) screen_inv xor_n2_load1_fan0 (.a(xor_n2_load1_y), .y(xor_n2_load1_fan0_y));
  (* keep *) screen_inv xor_n2_load1_fan1 (.a(xor_n2_load1_y), .y(xor_n2_load1_fan1_y));
  (* keep *) screen_inv xor_n2_load1_fan2 (.a(xor_n2_load1_y), .y(xor_n2_load1_fan2_y));
  (* keep *) screen_inv xor_n2_load1_fan3 (.a(xor_n2_load1_y), .y(xor_n2_load1_fan3_y));
  (* keep *) screen_inv xor_n2_load2 (.a(xor_n2), .y(xor_n2_load2_y));
  (* keep *) wire xor_n2_load2_fan0_y, xor_n2_load2_fan1_y, xor_n2_load2_fan2_y, xor_n2_load2_fan3_y;
  (* keep *) screen_inv xor_n2_load2_fan0 (.a(xor_n2_load2_y), .y(xor_n2_load2_fan0_y));
  (* keep *) screen_inv xor_n2_load2_fan1 (.a(xor_n2_load2_y), .y(xor_n2_load2_fan1_y));
  (* keep *) screen_inv xor_n2_load2_fan2 (.a(xor_n2_load2_y), .y(xor_n2_load2_fan2_y));
  (* keep *) screen_inv xor_n2_load2_fan3 (.a(xor_n2_load2_y), .y(xor_n2_load2_fan3_y));
endmodule
