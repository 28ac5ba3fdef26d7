// Reference divider, shared by every coil channel
module divider (
    input  logic ref_clk,
    input  logic rst_n,
    output logic clk_cmp,
    output logic clk_dlf
);

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) clk_cmp <= 1'b0;
        else        clk_cmp <= ~clk_cmp;

    // clk_dlf follows clk_cmp half a reference period later, 90 degrees at 3 MHz
    always_ff @(negedge ref_clk or negedge rst_n)
        if (!rst_n) clk_dlf <= 1'b0;
        else        clk_dlf <= clk_cmp;

endmodule
