// Pulse-clocked latch, transparent while P is high.
`timescale 1ns/10ps
`celldefine
module dur_plat_1 (Q, D, P);
    output Q;
    input D, P;
    reg state;

    always @(D or P)
        if (P)
            state = D;

    assign Q = state;
endmodule
`endcelldefine
