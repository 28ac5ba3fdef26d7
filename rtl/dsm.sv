// First-order delta-sigma, the carry is the bitstream
//
// recentre puts the accumulator at half scale once the averaging gear ends,
// because full-scale words leave it just below the carry and the first refine
// cycle would otherwise add a stray bs, a whole fine step of phase.
module dsm (
    input  logic        clk,
    input  logic        clear_n,
    input  logic [15:0] word,
    input  logic        recentre,
    output logic        bs
);

    logic [15:0] accumulator;
    logic [16:0] sum;

    assign sum = {1'b0, accumulator} + {1'b0, word};

    always_ff @(posedge clk or negedge clear_n)
        if (!clear_n) begin
            accumulator <= 16'd0;
            bs          <= 1'b0;
        end else begin
            accumulator <= recentre ? 16'h8000 : sum[15:0];
            bs          <= sum[16];
        end

endmodule
