// Loop filter with gear shifting
//
// A proportional-integral filter on the bang-bang decisions. The integrator has
// six bits below the freq LSB and moves up when the tank was early (dec = 1), and
// freq is its integer part plus or minus 2^kp. The loop wakes in a capture gear
// with the full-scale proportional step and a frozen integrator, then averages
// the decisions for 16 cycles with a large integral step, refines for 8 cycles and
// tracks at the latched kp and ki. A run of 24 equal decisions while refining or
// tracking restarts the acquisition from mid-scale.
module loopfilter (
    input  logic        clk,
    input  logic        clear_n,
    input  logic        dec,
    input  logic [3:0]  kp,
    input  logic [3:0]  ki,
    output logic [21:0] integrator,
    output logic [15:0] freq,
    output logic [15:0] freq_next,
    output logic [1:0]  gear,
    output logic        recentre,
    output logic        ready
);

    localparam logic [1:0]  CAPTURE   = 2'd0;
    localparam logic [1:0]  AVERAGE   = 2'd1;
    localparam logic [1:0]  REFINE    = 2'd2;
    localparam logic [1:0]  TRACK     = 2'd3;
    localparam logic [4:0]  RUN_LIMIT = 5'd24;
    localparam logic [21:0] MID_SCALE = 22'h200000;

    // gear gains
    logic [4:0] gear_kp, gear_ki;

    always_comb
        case (gear)
            CAPTURE: begin gear_kp = 5'd16; gear_ki = 5'd0;  end
            AVERAGE: begin gear_kp = 5'd16; gear_ki = 5'd17; end
            REFINE:  begin gear_kp = 5'd12; gear_ki = 5'd12; end
            default: begin gear_kp = {1'b0, kp}; gear_ki = {1'b0, ki}; end
        endcase

    // decision runs and sign changes
    logic       last_dec;
    logic [4:0] run;
    logic       change, fall_back;

    assign change    = (run != 5'd0) && (dec != last_dec);
    assign fall_back = gear[1] && !change && run >= RUN_LIMIT - 5'd1;

    // integrator, saturating at 0 and 0xFFFF.FC
    logic [23:0] integrator_sum;
    logic [21:0] integrator_next;

    assign integrator_sum = dec ? {2'b00, integrator} + (24'd1 << gear_ki)
                                : {2'b00, integrator} - (24'd1 << gear_ki);

    always_comb
        if (fall_back)                integrator_next = MID_SCALE;
        else if (gear == CAPTURE)     integrator_next = integrator;
        else if (integrator_sum[23])  integrator_next = 22'd0;
        else if (integrator_sum[22])  integrator_next = 22'h3fffff;
        else                          integrator_next = integrator_sum[21:0];

    // freq word, 0 or full scale while capturing
    logic [4:0]  next_kp;
    logic [17:0] freq_sum;

    assign next_kp  = fall_back ? 5'd16 : gear_kp;
    assign freq_sum = dec ? {2'b00, integrator_next[21:6]} + (18'd1 << next_kp)
                          : {2'b00, integrator_next[21:6]} - (18'd1 << next_kp);

    always_comb
        if (freq_sum[17])      freq_next = 16'h0000;
        else if (freq_sum[16]) freq_next = 16'hffff;
        else                   freq_next = freq_sum[15:0];

    always_ff @(posedge clk or negedge clear_n)
        if (!clear_n) begin
            integrator <= MID_SCALE;
            freq       <= MID_SCALE[21:6];
        end else begin
            integrator <= integrator_next;
            freq       <= freq_next;
        end

    // gear schedule
    // count holds the sign changes seen while capturing and the cycles spent in
    // the averaging and refine gears.
    logic [3:0] count, last_count;

    assign last_count = (gear == AVERAGE) ? 4'd15 : 4'd7;

    always_ff @(posedge clk or negedge clear_n)
        if (!clear_n) begin
            last_dec <= 1'b0;
            run      <= 5'd0;
            count    <= 4'd0;
            gear     <= CAPTURE;
        end else begin
            last_dec <= dec;

            if (change || run == 5'd0) run <= 5'd1;
            else if (run != 5'd31)     run <= run + 5'd1;

            if (fall_back) begin
                gear  <= CAPTURE;
                count <= 4'd0;
            end else
                case (gear)
                    CAPTURE:
                        if (change) begin
                            if (count == 4'd1) begin
                                gear  <= AVERAGE;
                                count <= 4'd0;
                            end else
                                count <= count + 4'd1;
                        end
                    AVERAGE, REFINE:
                        if (count == last_count) begin
                            gear  <= gear + 2'd1;
                            count <= 4'd0;
                        end else
                            count <= count + 4'd1;
                    default: ;
                endcase
        end

    assign recentre = !fall_back && gear == AVERAGE && count == 4'd15;
    assign ready    = (gear == TRACK);

endmodule
