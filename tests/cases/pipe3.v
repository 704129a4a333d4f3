// Three ranks of dfxtp_1: a full adder and a mux between the first two, an AOI and an XOR between the last two
module pipe3 (clk, a, b, cin, sel, c, q);
  input clk, a, b, cin, sel, c;
  output q;

  wire a1, b1, cin1, sel1, c1;
  wire sum, cout, picked;
  wire picked2, cout2, sel2, c2;
  wire masked, parity;

  // first rank
  sky130_fd_sc_hd__dfxtp_1 r1_a (.CLK(clk), .D(a), .Q(a1));
  sky130_fd_sc_hd__dfxtp_1 r1_b (.CLK(clk), .D(b), .Q(b1));
  sky130_fd_sc_hd__dfxtp_1 r1_cin (.CLK(clk), .D(cin), .Q(cin1));
  sky130_fd_sc_hd__dfxtp_1 r1_sel (.CLK(clk), .D(sel), .Q(sel1));
  sky130_fd_sc_hd__dfxtp_1 r1_c (.CLK(clk), .D(c), .Q(c1));

  sky130_fd_sc_hd__fa_2 u_fa2 (.A(a1), .B(b1), .CIN(cin1), .COUT(cout), .SUM(sum));
  sky130_fd_sc_hd__mux2i_1 u_mux2i (.A0(sum), .A1(cout), .S(sel1), .Y(picked));

  // second rank
  sky130_fd_sc_hd__dfxtp_1 r2_picked (.CLK(clk), .D(picked), .Q(picked2));
  sky130_fd_sc_hd__dfxtp_1 r2_cout (.CLK(clk), .D(cout), .Q(cout2));
  sky130_fd_sc_hd__dfxtp_1 r2_sel (.CLK(clk), .D(sel1), .Q(sel2));
  sky130_fd_sc_hd__dfxtp_1 r2_c (.CLK(clk), .D(c1), .Q(c2));

  sky130_fd_sc_hd__a221oi_1 u_a221oi (.A1(picked2), .A2(cout2), .B1(sel2), .B2(c2), .C1(c2), .Y(masked));
  sky130_fd_sc_hd__xor2_1 u_xor2 (.A(masked), .B(picked2), .X(parity));

  // third rank
  sky130_fd_sc_hd__dfxtp_1 r3 (.CLK(clk), .D(parity), .Q(q));
endmodule
