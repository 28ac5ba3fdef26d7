// d_cosim wrapper around teatouchlock_logic, with a per-cycle trace
//
// vlnggen hands the ports of the top module to d_cosim in its own order, so we
// pack every input into one vector and the outputs into two. Bit 0 of the
// d_cosim port list is the most significant bit of each vector. The bench
// drives every switching line through a single kit inverter. Each loop cycle after pd release adds a line
// to logic_trace.txt, with the control word and the integrator as raw 22-bit counts.
module logic_cosim (
    input  logic [24:0] in_bus,
    output logic [18:0] lines,
    output logic [14:0] complements_n
);

    logic        ref_clk, pd, rst_n, dec;
    logic [4:0]  coarse;
    logic [7:0]  tail;
    logic [3:0]  kp, ki;
    logic        clk_cmp, kick, settle, en, bs, ready;
    logic [6:0]  freq;
    logic [4:0]  coarse_q;
    logic [7:0]  tail_q;

    assign {ref_clk, pd, rst_n, dec, coarse, tail, kp, ki} = in_bus;
    // The shim shifts an int, so each vector stays below 32 bits. d_cosim
    // starts every output at 0 before the model first runs, so each vector is
    // coded such that 0 is the reset level of its lines: lines carries the
    // line values and is inverted in its bridge, complements_n carries the
    // inverse of each complement line. The coarse bank resets to all ones, so
    // both of its vectors carry the inverse code and its bridges are swapped.
    assign lines         = {clk_cmp, kick, en, bs, ready, settle, ~coarse_q, tail_q};
    assign complements_n = {en, bs, ~coarse_q, tail_q};

    teatouchlock_logic dut (.*);

    // trace
    integer trace;
    integer cycle;
    logic   dec_read;

    initial begin
        trace = $fopen("logic_trace.txt", "w");
        $fwrite(trace, "# cycle dec word bs gear ready counts\n");
        $fflush(trace);
        cycle = 0;
        dec_read = 1'b0;
    end

    always @(posedge dut.clk_dlf_free) begin
        if (pd || !rst_n) cycle <= 0;
        else              cycle <= cycle + 1;
        dec_read <= dec;
    end

    always @(negedge dut.clk_dlf_free)
        if (!pd && rst_n && cycle > 0) begin
            $fwrite(trace, "%0d %0d %0d %0d %0d %0d %0d\n", cycle, dec_read,
                    freq, bs, dut.gear, ready, dut.integrator);
            $fflush(trace);
        end

endmodule
