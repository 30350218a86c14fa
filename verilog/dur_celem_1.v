// Static Muller C-element: X follows A when A equals B and holds otherwise.
`timescale 1ns/10ps
`celldefine
module dur_celem_1 (X, A, B);
    output X;
    input A, B;
    reg state;

    always @(A or B)
        if (A === B)
            state = A;

    assign X = state;
endmodule
`endcelldefine
