// Loop filter and delta-sigma on a fixed decision sequence, one line a cycle
module filter_tb;

    logic        clk = 1'b0;
    logic        clear_n = 1'b1;
    logic        dec = 1'b0;
    logic [3:0]  kp, ki;
    logic [21:0] integrator;
    logic [6:0]  word;
    logic [15:0] dsm_word, dsm_dither;
    logic [1:0]  gear, step;
    logic        ready, bs, carry, dsm_run, dsm_recentre;
    logic        decisions [0:8191];
    string       path;
    integer      value, count, cycle;

    loopfilter loopfilter (
        .clk (clk), .clear_n (clear_n), .dec (dec), .kp (kp), .ki (ki), .carry (carry),
        .integrator (integrator), .word (word), .dsm_word (dsm_word), .dsm_dither (dsm_dither),
        .dsm_run (dsm_run), .dsm_recentre (dsm_recentre), .bs (bs), .gear (gear), .step (step),
        .ready (ready)
    );

    dsm dsm (.clk (clk), .clear_n (clear_n), .word (dsm_word), .dither (dsm_dither), .run (dsm_run),
             .recentre (dsm_recentre), .carry (carry));

    initial begin
        if (!$value$plusargs("decisions=%s", path) || !$value$plusargs("count=%d", count)
            || count < 1 || count > 8192) begin
            $display("error: need +decisions=FILE +count=N +kp=N +ki=N");
            $fatal(1);
        end
        if (!$value$plusargs("kp=%d", value)) $fatal(1, "error: need +kp=N");
        kp = value[3:0];
        if (!$value$plusargs("ki=%d", value)) $fatal(1, "error: need +ki=N");
        ki = value[3:0];
        for (cycle = 0; cycle < count; cycle = cycle + 1) decisions[cycle] = 1'bx;
        $readmemb(path, decisions, 0, count - 1);
        for (cycle = 0; cycle < count; cycle = cycle + 1)
            if (decisions[cycle] === 1'bx) $fatal(1, "error: decision %0d missing in %s", cycle + 1, path);

        // The clear is pulsed because a register that starts low gives no negedge.
        #1 clear_n = 1'b0;
        #9 clear_n = 1'b1;
        $display("# cycle dec dsm dither step bs gear counts word");
        for (cycle = 0; cycle < count; cycle = cycle + 1) begin
            dec = decisions[cycle];
            #4 $write("%0d %0d ", cycle + 1, dec);
            $write("%0d %0d %0d ", dsm_word, dsm_dither, step);
            #1 clk = 1'b1;
            #1 $display("%0d %0d %0d %0d", bs, gear, integrator, word);
            #4 clk = 1'b0;
        end
        $finish(0);
    end

endmodule
