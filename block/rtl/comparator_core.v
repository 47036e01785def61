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

    wire same = (a == b);

    // cascade inputs decide only where the words are equal
    assign gt = (a > b) | (same & ~eq_in & ~lt_in);
    assign lt = (a < b) | (same & ~eq_in & ~gt_in);
    assign eq = same & eq_in;

endmodule
