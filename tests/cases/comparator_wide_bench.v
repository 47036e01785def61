`timescale 1ns / 1ps

// GT, EQ and LT of comparator_wide against A > B, A == B and A < B, with the cells' own models
module comparator_wide_bench;
    reg  [15:0] a;
    reg  [15:0] b;
    reg  [15:0] below;
    wire gt;
    wire eq;
    wire lt;
    integer seed;
    integer k;
    integer count;
    integer wrong;

    comparator_wide dut (.A(a), .B(b), .GT(gt), .EQ(eq), .LT(lt));

    task check;
        begin
            #20;
            count = count + 1;
            if ({gt, eq, lt} !== {a > b, a == b, a < b}) begin
                if (wrong < 5)
                    $display("wrong: A %h B %h gives GT %b EQ %b LT %b", a, b, gt, eq, lt);
                wrong = wrong + 1;
            end
        end
    endtask

    initial begin
        seed = 1;
        count = 0;
        wrong = 0;

        // equal words, one bit apart, and equal above bit k with random bits below it
        for (k = 0; k < 16; k = k + 1) begin
            a = $random(seed);
            b = a;
            check;
            b = a ^ (16'd1 << k);
            check;
            below = (16'd1 << k) - 1;
            b = (a & ~below) | ($random(seed) & below);
            check;
        end

        // random words
        for (k = 0; k < 2000; k = k + 1) begin
            a = $random(seed);
            b = $random(seed);
            check;
        end

        $display("%0d vectors, %0d wrong", count, wrong);
        $finish;
    end
endmodule
