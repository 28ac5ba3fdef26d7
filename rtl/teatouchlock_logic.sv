// Loop logic of teatouchlock
module teatouchlock_logic (
    input  logic        ref_clk,
    input  logic        pd,
    input  logic        rst_n,
    input  logic        dec,
    input  logic [4:0]  coarse,
    input  logic [7:0]  tail,
    input  logic [3:0]  kp,
    input  logic [3:0]  ki,
    output logic        clk_cmp,
    output logic        kick,
    output logic        en,
    output logic        bs,
    output logic        ready,
    output logic        charge,
    output logic [15:0] freq,
    output logic [4:0]  coarse_q,
    output logic [7:0]  tail_q
);

    logic clk_cmp_free, clk_dlf_free, clk_loop, loop_clear_n;
    logic recentre;
    logic [3:0] kp_q, ki_q;
    logic [1:0] gear;
    logic [21:0] integrator;
    logic [15:0] freq_next;
    logic bs_raw, locked;

    divider divider (
        .ref_clk (ref_clk),
        .rst_n   (rst_n),
        .clk_cmp (clk_cmp_free),
        .clk_dlf (clk_dlf_free)
    );

    sequencer sequencer (
        .clk_cmp_free (clk_cmp_free),
        .clk_dlf_free (clk_dlf_free),
        .pd           (pd),
        .rst_n        (rst_n),
        .coarse       (coarse),
        .tail         (tail),
        .kp           (kp),
        .ki           (ki),
        .coarse_q     (coarse_q),
        .tail_q       (tail_q),
        .kp_q         (kp_q),
        .ki_q         (ki_q),
        .en           (en),
        .kick         (kick),
        .clk_cmp      (clk_cmp),
        .clk_loop     (clk_loop),
        .loop_clear_n (loop_clear_n)
    );

    loopfilter loopfilter (
        .clk        (clk_loop),
        .clear_n    (loop_clear_n),
        .dec        (dec),
        .kp         (kp_q),
        .ki         (ki_q),
        .integrator (integrator),
        .freq       (freq),
        .freq_next  (freq_next),
        .gear       (gear),
        .recentre   (recentre),
        .ready      (locked)
    );

    dsm dsm (
        .clk     (clk_loop),
        .clear_n (loop_clear_n),
        .word    (freq_next),
        .recentre(recentre),
        .bs      (bs_raw)
    );

    // bs and ready are gated again so that they drop at once on pd
    assign bs    = bs_raw && loop_clear_n;
    assign ready = locked && loop_clear_n;

    // fine-DAC recharge pulse
    // The switch nodes of a fine DAC that has just turned off must return to
    // vdda well within a reference period, which the weak bias alone cannot do.
    // charge covers the first ref_clk low phase after a falling bs, about 83 ns.
    logic bs_last;

    always_ff @(posedge clk_loop or negedge loop_clear_n)
        if (!loop_clear_n) bs_last <= 1'b0;
        else               bs_last <= bs_raw;

    assign charge = bs_last && !bs_raw && clk_dlf_free && !ref_clk && loop_clear_n;

endmodule
