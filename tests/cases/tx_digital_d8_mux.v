// d8 bits driven four ways: from a flop on ck312, through a mux, by an assign, and from a flop
// on another clock
module tx_digital(ck312, wclk, sel, a, b, d8);
  input ck312;
  input wclk;
  input sel;
  input a;
  input b;
  output [7:0] d8;
  wire [7:0] d8;
  wire q_a;
  sg13g2_dfrbpq_1 _001_ (
    .CLK(ck312),
    .D(a),
    .Q(d8[0]),
    .RESET_B(b)
  );
  sg13g2_dfrbpq_1 _002_ (
    .CLK(ck312),
    .D(a),
    .Q(q_a),
    .RESET_B(b)
  );
  sg13g2_mux2_1 _003_ (
    .A0(q_a),
    .A1(b),
    .S(sel),
    .X(d8[1])
  );
  assign d8[2] = q_a;
  sg13g2_dfrbpq_1 _004_ (
    .CLK(wclk),
    .D(b),
    .Q(d8[3]),
    .RESET_B(b)
  );
endmodule
