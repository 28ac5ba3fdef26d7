// First-order delta-sigma, the carry is the bitstream
//
// The dither is added at the quantiser, which is the same as adding its first
// difference to the word, so the accumulator is signed and never wraps. It restarts
// at half scale when the estimate loads the integrator, so the first tracking cycles
// put the sampled phase in the middle of the pattern.
module dsm (
    input  logic        clk,
    input  logic        clear_n,
    input  logic [15:0] word,
    input  logic [15:0] dither,
    input  logic        run,
    input  logic        recentre,
    output logic        carry
);

    // accumulator from -(2^16 - 2) to 2^16 - 1, total below 3 x 2^16
    logic signed [17:0] accumulator;
    logic signed [18:0] total;

    assign total = accumulator + $signed({3'b000, word}) + $signed({3'b000, dither});
    assign carry = total >= 19'sd65536;

    always_ff @(posedge clk or negedge clear_n)
        if (!clear_n)      accumulator <= 18'sd0;
        else if (recentre) accumulator <= 18'sd32768;
        else if (run)      accumulator <= accumulator + $signed({2'b00, word}) - (carry ? 18'sd65536 : 18'sd0);

endmodule
