// Three-input majority gate.
`timescale 1ns/10ps
`celldefine
module dur_maj3_1 (X, A, B, C);
    output X;
    input A, B, C;

    assign X = (A & B) | (B & C) | (A & C);
endmodule
`endcelldefine
