// Loop filter: crossing search, sigma-delta estimate and bang-bang PI tracking
//
// A wake first holds the fine DAC (bs = 1, then bs = 0 after SEARCH_TURN cycles)
// until the decision changes, and takes whichever tank crossing it met by setting
// the decision polarity. The loop then runs as a sigma-delta through the fine DAC
// (bs = decision), and after LEAD_CYCLES a triangular window of 2 span - 1 cycles
// counts bs to estimate the density, which loads the integrator. Tracking is a PI
// with the pin shifts and a differenced LFSR dither on the delta-sigma word, and
// the integrator's top seven bits are the control word.
module loopfilter (
    input  logic        clk,
    input  logic        clear_n,
    input  logic        dec,
    input  logic [3:0]  kp,
    input  logic [3:0]  ki,
    input  logic        carry,
    output logic [21:0] integrator,
    output logic [6:0]  word,
    output logic [15:0] dsm_word,
    output logic        dsm_run,
    output logic        dsm_recentre,
    output logic        bs,
    output logic [1:0]  gear,
    output logic        ready
);

    localparam logic [1:0]  SEARCH        = 2'd0;
    localparam logic [1:0]  ESTIMATE      = 2'd1;
    localparam logic [1:0]  TRACK         = 2'd2;
    localparam logic [6:0]  SEARCH_TURN   = 7'd15;
    localparam logic [7:0]  LATE_CROSSING = 8'd6;
    localparam logic [6:0]  LEAD_CYCLES   = 7'd6;
    localparam logic [6:0]  RUN_LIMIT     = 7'd100;
    localparam logic [21:0] MID_SCALE     = 22'h200000;
    localparam logic [21:0] TOP           = 22'h3fffff;

    logic [6:0]  count, run;
    logic [7:0]  cycle;
    logic [10:0] triangle;
    logic        started, last_dec, upward, polarity, long_span;

    logic search, estimate, track;

    assign search   = gear == SEARCH;
    assign estimate = gear == ESTIMATE;
    assign track    = gear == TRACK;

    // crossing and polarity
    // The phase moved down while bs was 1, so a decision that rose there met the
    // falling crossing.
    logic crossing, polarity_now, early;

    assign crossing     = search && started && (dec != last_dec);
    assign polarity_now = crossing ? (bs ? dec : !dec) : polarity;
    assign early        = dec ^ polarity_now;

    // tracking integrator, saturating
    logic [22:0] integrator_sum;
    logic [21:0] integrated;

    assign integrator_sum = early ? {1'b0, integrator} + (23'd1 << ki)
                                  : {1'b0, integrator} - (23'd1 << ki);

    always_comb
        if (!early && integrator_sum[22])     integrated = 22'd0;
        else if (early && integrator_sum[22]) integrated = TOP;
        else                                  integrated = integrator_sum[21:0];

    // delta-sigma word, integer part plus the proportional step
    logic [16:0] word_sum;
    logic [15:0] track_word;

    assign word_sum = early ? {1'b0, integrated[21:6]} + (17'd1 << kp)
                            : {1'b0, integrated[21:6]} - (17'd1 << kp);

    always_comb
        if (!early && word_sum[16])     track_word = 16'h0000;
        else if (early && word_sum[16]) track_word = 16'hffff;
        else                            track_word = word_sum[15:0];

    // dither, v(k) - v(k-1) with v the top 12 bits of an LFSR
    // The sampled phase then carries a pseudo-random term of 1/16 fine step
    // width, which breaks the loop's limit cycles.
    logic [15:0] lfsr, lfsr_next;
    logic [11:0] dither, dither_last;
    logic [17:0] dithered;

    assign lfsr_next = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    assign dither    = lfsr_next[15:4];
    assign dithered  = {2'b00, track_word} + {6'd0, dither} - {6'd0, dither_last};

    always_comb
        if (!track)          dsm_word = integrator[21:6];
        else if (dithered[17]) dsm_word = 16'h0000;
        else if (dithered[16]) dsm_word = 16'hffff;
        else                   dsm_word = dithered[15:0];

    assign dsm_run  = track;

    // triangular window
    logic [6:0]  position, span;
    logic [6:0]  weight;
    logic [10:0] triangle_next;
    logic        estimate_done;
    logic [22:0] estimated;

    assign span          = long_span ? 7'd32 : 7'd16;
    assign position      = count + 7'd1 - LEAD_CYCLES;
    assign weight        = (count + 7'd1 <= LEAD_CYCLES) ? 7'd0
                         : (position <= span) ? position : 7'd2 * span - position;
    assign triangle_next = triangle + (early ? {4'd0, weight} : 11'd0);
    assign estimate_done = estimate && (count + 7'd1 == LEAD_CYCLES + 7'd2 * span - 7'd1);
    assign estimated     = long_span ? {triangle_next, 12'd0} : {triangle_next[8:0], 14'd0};
    assign dsm_recentre  = estimate_done;

    // runs of equal decisions while tracking
    logic [6:0] run_next;
    logic       fall_back;

    assign run_next  = (dec != last_dec || !started || !track) ? 7'd1
                     : (run == 7'd127) ? run : run + 7'd1;
    assign fall_back = track && run_next >= RUN_LIMIT;

    // bs: held while searching, the decision while estimating, the carry while tracking
    logic bs_next;

    always_comb
        if (track)                    bs_next = carry;
        else if (search && !crossing) bs_next = !upward;
        else                          bs_next = early;

    always_ff @(posedge clk or negedge clear_n)
        if (!clear_n) begin
            gear       <= SEARCH;
            count      <= 7'd0;
            cycle      <= 8'd0;
            started    <= 1'b0;
            last_dec   <= 1'b0;
            upward     <= 1'b0;
            polarity   <= 1'b0;
            long_span  <= 1'b1;
            triangle   <= 11'd0;
            run        <= 7'd0;
            integrator <= MID_SCALE;
            bs         <= 1'b0;
            lfsr        <= 16'hACE1;
            dither_last <= 12'd0;
        end else begin
            if (track) lfsr <= lfsr_next;
            dither_last <= track ? dither : 12'd0;

            if (track)              integrator <= integrated;
            else if (estimate_done) integrator <= estimated[22] ? TOP : estimated[21:0];

            triangle <= estimate ? triangle_next : 11'd0;
            polarity <= polarity_now;
            if (crossing) long_span <= cycle <= LATE_CROSSING;

            if (fall_back)                                             upward <= 1'b0;
            else if (search && !crossing && count + 7'd1 == SEARCH_TURN) upward <= !upward;

            if (crossing || estimate_done || fall_back) count <= 7'd0;
            else if (search || estimate)                count <= count + 7'd1;

            if (fall_back)          gear <= SEARCH;
            else if (crossing)      gear <= ESTIMATE;
            else if (estimate_done) gear <= TRACK;

            started  <= !fall_back;
            run      <= fall_back ? 7'd0 : run_next;
            last_dec <= dec;
            cycle    <= fall_back ? 8'd0 : (cycle == 8'd255) ? cycle : cycle + 8'd1;
            bs       <= bs_next;
        end

    assign word  = integrator[21:15];
    assign ready = track;

endmodule
