// Configuration bit: three pulse latches, a voter with a non-redundant mode, and a three-state readback.
`timescale 1ns/10ps
`celldefine
module dur_cfgbit_1 (Q, RB, D, PA, PB, PC, NRM, RE);
    output Q, RB;
    input D, PA, PB, PC, NRM, RE;
    reg copy_a, copy_b, copy_c;

    always @(D or PA)
        if (PA)
            copy_a = D;

    always @(D or PB)
        if (PB)
            copy_b = D;

    always @(D or PC)
        if (PC)
            copy_c = D;

    wire vote = NRM ? copy_a : (copy_a & copy_b) | (copy_b & copy_c) | (copy_a & copy_c);

    assign Q = vote;
    assign RB = RE ? vote : 1'bz;
endmodule
`endcelldefine
