// Count of ones in a word.
module rx_ones #(
    parameter int WIDTH = 16
) (
    input  logic [WIDTH-1:0]         bits,
    output logic [$clog2(WIDTH+1)-1:0] count
);

    // One sum of single bits, which synthesis builds as a carry-save tree
    always_comb begin
        count = '0;
        for (int i = 0; i < WIDTH; i++) count = count + ($clog2(WIDTH+1))'(bits[i]);
    end

endmodule
