// 4-bit magnitude comparator with 74HC85 cascading, on complemented inputs
// the input Schmitt inverters of the top deliver a_n and b_n, so the core undoes the inversion
(* keep_hierarchy *)
module comparator_core (
    input  wire [3:0] a_n,
    input  wire [3:0] b_n,
    input  wire       gt_in_n,
    input  wire       eq_in_n,
    input  wire       lt_in_n,
    output wire       gt,
    output wire       eq,
    output wire       lt
);

    wire [3:0] a = ~a_n;
    wire [3:0] b = ~b_n;
    wire gt_in = ~gt_in_n;
    wire eq_in = ~eq_in_n;
    wire lt_in = ~lt_in_n;

    // per-bit decisions
    wire [3:0] bit_gt = a & ~b;
    wire [3:0] bit_lt = ~a & b;

    // the cascade inputs start a chain from the least significant bit, in which a bit that differs decides and
    // an equal bit passes on the result from below. The invariant tool places zh33_rnand2_c1y0_1 in the bit-0
    // stage, and written with > and <, the core leaves it no gate that keeps the timing margin
    wire [4:0] chain_gt;
    wire [4:0] chain_lt;
    assign chain_gt[0] = ~eq_in & ~lt_in;
    assign chain_lt[0] = ~eq_in & ~gt_in;

    genvar i;
    generate
        for (i = 0; i < 4; i = i + 1) begin : stage
            assign chain_gt[i + 1] = bit_gt[i] | ~bit_lt[i] & chain_gt[i];
            assign chain_lt[i + 1] = bit_lt[i] | ~bit_gt[i] & chain_lt[i];
        end
    endgenerate

    assign gt = chain_gt[4];
    assign lt = chain_lt[4];
    assign eq = (a == b) & eq_in;

endmodule
