// Mixed gates for mapping onto our own Liberty. The double inversion on the
// way to z is a buffer-like path that the mapping must remove or keep intact.

module mix_top (
  input  a,
  input  b,
  input  c,
  input  d,
  output y,
  output z
);
  wire both = a & b;
  wire either = c | ~d;
  wire held = ~(~(b | c));

  assign y = both ^ either;
  assign z = held & (a ^ d);
endmodule
