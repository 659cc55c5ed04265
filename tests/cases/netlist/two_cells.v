module pair(a, b, y, q);
  input a;
  wire a;
  input [1:0] b;
  wire [1:0] b;
  output y;
  wire y;
  output q;
  wire q;
  wire n1;
  sg13g2_nand2_1 g1 (
    .B(b[1]),
    .A(a),
    .Y(n1)
  );
  sg13g2_dfrbpq_1 f1 (
    .RESET_B(b[0]),
    .D(n1),
    .CLK(a),
    .Q(q)
  );
  assign y = n1;
endmodule
