// comparator top: every input passes through a Schmitt inverter before the core, every output
// through a buffer after it, and tie cells hold the core's cascade inputs at EQ in high, GT and LT in low
module comparator (
    input  wire [3:0] A,
    input  wire [3:0] B,
    output wire       GT,
    output wire       EQ,
    output wire       LT
);

    wire [3:0] a_n;
    wire [3:0] b_n;
    wire gt_in_n;
    wire eq_in_n;
    wire lt_in_n;
    // SPICE readers fold case, so these names must not be gt, eq and lt beside the ports GT, EQ and LT
    wire core_gt;
    wire core_eq;
    wire core_lt;

    genvar i;
    generate
        for (i = 0; i < 4; i = i + 1) begin : word
            zh33_schmitt_inv_1 in_a (.A(A[i]), .Y(a_n[i]));
            zh33_schmitt_inv_1 in_b (.A(B[i]), .Y(b_n[i]));
        end
    endgenerate

    // the core takes its cascade inputs complemented
    zh33_tiehi_1 tie_gt (.HI(gt_in_n));
    zh33_tielo_1 tie_eq (.LO(eq_in_n));
    zh33_tiehi_1 tie_lt (.HI(lt_in_n));

    comparator_core core (
        .a_n(a_n),
        .b_n(b_n),
        .gt_in_n(gt_in_n),
        .eq_in_n(eq_in_n),
        .lt_in_n(lt_in_n),
        .gt(core_gt),
        .eq(core_eq),
        .lt(core_lt)
    );

    zh33_buf_2 out_gt (.A(core_gt), .X(GT));
    zh33_buf_2 out_eq (.A(core_eq), .X(EQ));
    zh33_buf_2 out_lt (.A(core_lt), .X(LT));

endmodule
