module celem_top (a, b, c, x, y);
  input a, b, c;
  output x, y;

  case_celem both (.A(a), .B(b), .X(x));

  assign y = (a & b) | (a & c) | (b & c);
endmodule
