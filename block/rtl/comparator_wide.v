// 16-bit comparator from four comparator cores in cascade, with the same Schmitt inputs, output buffers and
// tie cells as the 4-bit comparator
module comparator_wide (
    input  wire [15:0] A,
    input  wire [15:0] B,
    output wire        GT,
    output wire        EQ,
    output wire        LT
);

    wire [15:0] a_n;
    wire [15:0] b_n;

    // cascade between the cores, complemented on the way in; index 0 is tied
    wire [3:0] gt_in_n;
    wire [3:0] eq_in_n;
    wire [3:0] lt_in_n;
    // SPICE readers fold case, so these names must not be gt, eq and lt beside the ports GT, EQ and LT
    wire [3:0] core_gt;
    wire [3:0] core_eq;
    wire [3:0] core_lt;

    genvar i;
    generate
        for (i = 0; i < 16; i = i + 1) begin : word
            zh33_schmitt_inv_1 in_a (.A(A[i]), .Y(a_n[i]));
            zh33_schmitt_inv_1 in_b (.A(B[i]), .Y(b_n[i]));
        end
    endgenerate

    zh33_tiehi_1 tie_gt (.HI(gt_in_n[0]));
    zh33_tielo_1 tie_eq (.LO(eq_in_n[0]));
    zh33_tiehi_1 tie_lt (.HI(lt_in_n[0]));

    assign gt_in_n[3:1] = ~core_gt[2:0];
    assign eq_in_n[3:1] = ~core_eq[2:0];
    assign lt_in_n[3:1] = ~core_lt[2:0];

    // core0 takes the least significant bits
    comparator_core core0 (
        .a_n(a_n[3:0]),
        .b_n(b_n[3:0]),
        .gt_in_n(gt_in_n[0]),
        .eq_in_n(eq_in_n[0]),
        .lt_in_n(lt_in_n[0]),
        .gt(core_gt[0]),
        .eq(core_eq[0]),
        .lt(core_lt[0])
    );

    comparator_core core1 (
        .a_n(a_n[7:4]),
        .b_n(b_n[7:4]),
        .gt_in_n(gt_in_n[1]),
        .eq_in_n(eq_in_n[1]),
        .lt_in_n(lt_in_n[1]),
        .gt(core_gt[1]),
        .eq(core_eq[1]),
        .lt(core_lt[1])
    );

    comparator_core core2 (
        .a_n(a_n[11:8]),
        .b_n(b_n[11:8]),
        .gt_in_n(gt_in_n[2]),
        .eq_in_n(eq_in_n[2]),
        .lt_in_n(lt_in_n[2]),
        .gt(core_gt[2]),
        .eq(core_eq[2]),
        .lt(core_lt[2])
    );

    comparator_core core3 (
        .a_n(a_n[15:12]),
        .b_n(b_n[15:12]),
        .gt_in_n(gt_in_n[3]),
        .eq_in_n(eq_in_n[3]),
        .lt_in_n(lt_in_n[3]),
        .gt(core_gt[3]),
        .eq(core_eq[3]),
        .lt(core_lt[3])
    );

    zh33_buf_2 out_gt (.A(core_gt[3]), .X(GT));
    zh33_buf_2 out_eq (.A(core_eq[3]), .X(EQ));
    zh33_buf_2 out_lt (.A(core_lt[3]), .X(LT));

endmodule
