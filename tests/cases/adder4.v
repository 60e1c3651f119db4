module adder4 (
    input  wire [3:0] a,
    input  wire [3:0] b,
    input  wire       carry_in,
    output wire [3:0] sum,
    output wire       carry_out
);

    wire [4:0] carry;

    assign carry[0] = carry_in;

    genvar i;
    generate
        for (i = 0; i < 4; i = i + 1) begin : bit_slice
            wire half = a[i] ^ b[i];
            assign sum[i] = half ^ carry[i];
            assign carry[i + 1] = (a[i] & b[i]) | (half & carry[i]);
        end
    endgenerate

    assign carry_out = carry[4];

endmodule
