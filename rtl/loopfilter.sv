// Loop filter: crossing search, sigma-delta estimate and bang-bang PI tracking
//
// A wake first holds the fine DAC (bs = 1, then bs = 0 after SEARCH_TURN cycles)
// until the decision changes, and takes whichever tank crossing it met by setting
// the decision polarity. The loop then runs as a sigma-delta through the fine DAC
// (bs = decision), and after LEAD_CYCLES a triangular window of 2 span - 1 cycles
// counts bs to estimate the density, which loads the integrator. Tracking is a PI
// with the pin shifts, lowered in two steps once the word has settled, and the
// delta-sigma gets a dither at its quantiser, narrow in the first step and a whole
// fine step wide after it. The integrator's top seven bits are the control word.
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
    output logic [15:0] dsm_dither,
    output logic        dsm_run,
    output logic        dsm_recentre,
    output logic        bs,
    output logic [1:0]  gear,
    output logic [1:0]  step,
    output logic        ready
);

    localparam logic [1:0]  SEARCH        = 2'd0;
    localparam logic [1:0]  ESTIMATE      = 2'd1;
    localparam logic [1:0]  TRACK         = 2'd2;
    localparam logic [6:0]  SEARCH_TURN   = 7'd15;
    localparam logic [7:0]  LATE_CROSSING = 8'd6;
    localparam logic [6:0]  LEAD_CYCLES   = 7'd6;
    localparam logic [7:0]  RUN_LIMIT     = 8'd100;
    localparam logic [7:0]  STEP_BACK_RUN = 8'd150;
    localparam logic [11:0] FIRST_STEP    = 12'd256;
    localparam logic [11:0] LAST_STEP     = 12'd2304;
    localparam logic [21:0] MID_SCALE     = 22'h200000;
    localparam logic [21:0] TOP           = 22'h3fffff;

    logic [6:0]  count;
    logic [7:0]  run;
    logic [11:0] tracked;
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

    // tracking step and its shifts: ki less 4 from FIRST_STEP cycles on, then kp
    // less 4 and ki less 8 from LAST_STEP on, never below 0
    logic [3:0] kp_now, ki_now;

    assign step   = !track ? 2'd0 : (tracked >= LAST_STEP) ? 2'd2 : (tracked >= FIRST_STEP) ? 2'd1 : 2'd0;
    assign kp_now = (step == 2'd2) ? ((kp > 4'd4) ? kp - 4'd4 : 4'd0) : kp;
    assign ki_now = (step == 2'd2) ? ((ki > 4'd8) ? ki - 4'd8 : 4'd0)
                  : (step == 2'd1) ? ((ki > 4'd4) ? ki - 4'd4 : 4'd0) : ki;

    // tracking integrator, saturating
    logic [22:0] integrator_sum;
    logic [21:0] integrated;

    assign integrator_sum = early ? {1'b0, integrator} + (23'd1 << ki_now)
                                  : {1'b0, integrator} - (23'd1 << ki_now);

    always_comb
        if (!early && integrator_sum[22])     integrated = 22'd0;
        else if (early && integrator_sum[22]) integrated = TOP;
        else                                  integrated = integrator_sum[21:0];

    // delta-sigma word, integer part plus the proportional step
    logic [16:0] word_sum;
    logic [15:0] track_word;

    assign word_sum = early ? {1'b0, integrated[21:6]} + (17'd1 << kp_now)
                            : {1'b0, integrated[21:6]} - (17'd1 << kp_now);

    always_comb
        if (!early && word_sum[16])     track_word = 16'h0000;
        else if (early && word_sum[16]) track_word = 16'hffff;
        else                            track_word = word_sum[15:0];

    // dither at the delta-sigma's quantiser
    // The first step takes the top 12 bits of an LFSR, 1/16 of a fine step wide,
    // against the loop's own limit cycles. The later steps take the sum of two
    // 15-bit fields of a xorshift generator, triangular over a whole fine step,
    // because a narrow dither leaves the delta-sigma's pattern near simple
    // fractions of the density, and the slow loop cannot take its beat out.
    logic [15:0] lfsr, lfsr_next;
    logic [31:0] wide, wide_shift, wide_mix, wide_next;

    assign lfsr_next  = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    assign wide_shift = wide ^ (wide << 13);
    assign wide_mix   = wide_shift ^ (wide_shift >> 17);
    assign wide_next  = wide_mix ^ (wide_mix << 5);

    always_comb
        if (!track)           dsm_dither = 16'd0;
        else if (step == 2'd0) dsm_dither = {4'd0, lfsr_next[15:4]};
        else                  dsm_dither = {1'b0, wide_next[31:17]} + {1'b0, wide_next[14:0]};

    assign dsm_word = track ? track_word : integrator[21:6];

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
    // The last step slews slowly, so a long run there means a frequency ramp, and
    // it goes back to the middle step instead of to the search.
    logic [7:0] run_next;
    logic       fall_back, step_back;

    assign run_next  = (dec != last_dec || !started || !track) ? 8'd1
                     : (run == 8'd255) ? run : run + 8'd1;
    assign fall_back = track && step != 2'd2 && run_next >= RUN_LIMIT;
    assign step_back = track && step == 2'd2 && run_next >= STEP_BACK_RUN;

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
            run        <= 8'd0;
            tracked    <= 12'd0;
            integrator <= MID_SCALE;
            bs         <= 1'b0;
            lfsr       <= 16'hACE1;
            wide       <= 32'h2545F491;
        end else begin
            if (track) lfsr <= lfsr_next;
            if (track && step != 2'd0) wide <= wide_next;
            if (!track || fall_back)       tracked <= 12'd0;
            else if (step_back)            tracked <= FIRST_STEP;
            else if (tracked != LAST_STEP) tracked <= tracked + 12'd1;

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
            run      <= (fall_back || step_back) ? 8'd0 : run_next;
            last_dec <= dec;
            cycle    <= fall_back ? 8'd0 : (cycle == 8'd255) ? cycle : cycle + 8'd1;
            bs       <= bs_next;
        end

    assign word  = integrator[21:15];
    assign ready = track;

endmodule
