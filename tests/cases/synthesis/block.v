module block (clk, ck, a, b, c, d, pa, pb, pc, nrm, re, p, q, rb, x, y, z, l);
  input clk, ck, a, b, c, d, pa, pb, pc, nrm, re;
  output p, q, rb, x, y, z, l;
  reg flop;

  dur_pgen_2 pulse (.CK(ck), .P(p));
  dur_cfgbit_1 copy (.D(d), .PA(pa), .PB(pb), .PC(pc), .NRM(nrm), .RE(re), .Q(q), .RB(rb));
  dur_plat_1 hold (.D(c), .P(p), .Q(l));
  dur_celem_1 both (.A(a), .B(b), .X(x));

  assign y = (a & b) | (a & c) | (b & c);

  always @(posedge clk)
    flop <= a ^ d;
  assign z = flop;
endmodule
