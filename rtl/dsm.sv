// First-order delta-sigma, the carry is the bitstream
//
// The accumulator runs only while the filter tracks. It restarts at half scale
// when the estimate loads the integrator, so the first tracking cycles put the
// sampled phase in the middle of the pattern.
module dsm (
    input  logic        clk,
    input  logic        clear_n,
    input  logic [15:0] word,
    input  logic        run,
    input  logic        recentre,
    output logic        carry
);

    logic [15:0] accumulator;
    logic [16:0] sum;

    assign sum   = {1'b0, accumulator} + {1'b0, word};
    assign carry = sum[16];

    always_ff @(posedge clk or negedge clear_n)
        if (!clear_n)      accumulator <= 16'd0;
        else if (recentre) accumulator <= 16'h8000;
        else if (run)      accumulator <= sum[15:0];

endmodule
