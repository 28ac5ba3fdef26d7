// Wake-up sequencer
//
// pd is synchronised to the comparator clock and its release latches the pins,
// raises en and starts a cycle timer. The coarse bank takes the latched code one
// cycle later, while the tail runs, and settle is high for the two cycles after
// that, so that units turning off reach their off level before the kick. The
// kick is fired on a clk_cmp rising edge, and clk_cmp is let through to the
// comparator after the amplitude has grown. The loop clock follows a quarter
// period later, so the filter's first edge always reads a real decision. While
// pd is high, clk_cmp is held low, the loop clock is stopped and the filter and
// delta-sigma are cleared.
module sequencer (
    input  logic       clk_cmp_free,
    input  logic       clk_dlf_free,
    input  logic       pd,
    input  logic       rst_n,
    input  logic [4:0] coarse,
    input  logic [7:0] tail,
    input  logic [3:0] kp,
    input  logic [3:0] ki,
    output logic [4:0] bank,
    output logic [7:0] tail_q,
    output logic [3:0] kp_q,
    output logic [3:0] ki_q,
    output logic       en,
    output logic       kick,
    output logic       settle,
    output logic       clk_cmp,
    output logic       clk_loop,
    output logic       loop_clear_n
);

    localparam logic [3:0] BANK_CYCLE = 4'd1;
    localparam logic [3:0] KICK_CYCLE = 4'd4;
    localparam logic [3:0] START_CYCLE = 4'd9;

    logic sleep_n;

    assign sleep_n = rst_n && !pd;

    // pd synchroniser
    logic [1:0] awake;

    always_ff @(posedge clk_cmp_free or negedge sleep_n)
        if (!sleep_n) awake <= 2'b00;
        else          awake <= {awake[0], 1'b1};

    // pins, bias enable and timer
    logic [3:0] timer;
    logic       enabled, kicked, settling;

    always_ff @(posedge clk_cmp_free or negedge sleep_n)
        if (!sleep_n) begin
            enabled  <= 1'b0;
            kicked   <= 1'b0;
            settling <= 1'b0;
            timer    <= 4'd0;
        end else if (awake[1]) begin
            enabled  <= 1'b1;
            settling <= enabled && (timer == BANK_CYCLE || timer == BANK_CYCLE + 4'd1);
            if (timer != 4'd15)      timer  <= timer + 4'd1;
            if (timer == KICK_CYCLE) kicked <= 1'b1;
        end

    // The outputs are gated by sleep_n as well. When pd is already high as rst_n
    // falls, sleep_n has no falling edge and these registers are cleared only at the
    // next clk_cmp edge, which the divider withholds while rst_n is low.
    assign en     = enabled && sleep_n;
    assign kick   = kicked && sleep_n;
    assign settle = settling && sleep_n;

    // pins, latched at pd release and cleared by rst_n
    logic [4:0] coarse_q;

    always_ff @(posedge clk_cmp_free or negedge rst_n)
        if (!rst_n) begin
            coarse_q <= 5'd0;
            tail_q   <= 8'd0;
            kp_q     <= 4'd0;
            ki_q     <= 4'd0;
        end else if (awake[1] && !enabled) begin
            coarse_q <= coarse;
            tail_q   <= tail;
            kp_q     <= kp;
            ki_q     <= ki;
        end

    // coarse bank
    // A unit that turns off while the tail is off lifts the floating tank through
    // its MIMs, so the bank takes a new code only while en is high, holds it
    // through power-down, and rst_n turns every unit on, which only pulls nodes down.
    always_ff @(posedge clk_cmp_free or negedge rst_n)
        if (!rst_n)                                bank <= 5'h1f;
        else if (enabled && timer == BANK_CYCLE)   bank <= coarse_q;

    // clock gates
    // Each enable changes only while its clock is low, and the loop gate opens
    // after the comparator gate, so neither clock can see a runt pulse on start.
    logic run_cmp, run_loop;

    always_ff @(negedge clk_cmp_free or negedge sleep_n)
        if (!sleep_n) run_cmp <= 1'b0;
        else          run_cmp <= kicked && timer >= START_CYCLE;

    always_ff @(negedge clk_dlf_free or negedge sleep_n)
        if (!sleep_n) run_loop <= 1'b0;
        else          run_loop <= run_cmp;

    assign clk_cmp      = clk_cmp_free && run_cmp;
    assign clk_loop     = clk_dlf_free && run_loop;
    assign loop_clear_n = run_loop;

endmodule
