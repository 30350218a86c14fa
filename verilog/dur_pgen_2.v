// Pulse generator: P pulses high for a fixed width on each rising edge of CK.
`timescale 1ns/10ps
`celldefine
module dur_pgen_2 (P, CK);
    output P;
    input CK;
    reg pulse;

    initial pulse = 1'b0;

    always @(posedge CK) begin
        pulse = 1'b1;
        #0.45 pulse = 1'b0;
    end

    assign P = pulse & CK;
endmodule
`endcelldefine
