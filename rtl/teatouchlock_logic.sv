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
    output logic        settle,
    output logic        en,
    output logic        bs,
    output logic        ready,
    output logic [6:0]  freq,
    output logic [4:0]  coarse_q,
    output logic [7:0]  tail_q
);

    logic clk_cmp_free, clk_dlf_free, clk_loop, loop_clear_n;
    logic [3:0] kp_q, ki_q;
    logic [1:0] gear, step;
    logic [21:0] integrator;
    logic [15:0] dsm_word, dsm_dither;
    logic dsm_run, dsm_recentre, carry;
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
        .bank         (coarse_q),
        .tail_q       (tail_q),
        .kp_q         (kp_q),
        .ki_q         (ki_q),
        .en           (en),
        .kick         (kick),
        .settle       (settle),
        .clk_cmp      (clk_cmp),
        .clk_loop     (clk_loop),
        .loop_clear_n (loop_clear_n)
    );

    loopfilter loopfilter (
        .clk          (clk_loop),
        .clear_n      (loop_clear_n),
        .dec          (dec),
        .kp           (kp_q),
        .ki           (ki_q),
        .carry        (carry),
        .integrator   (integrator),
        .word         (freq),
        .dsm_word     (dsm_word),
        .dsm_dither   (dsm_dither),
        .dsm_run      (dsm_run),
        .dsm_recentre (dsm_recentre),
        .bs           (bs_raw),
        .gear         (gear),
        .step         (step),
        .ready        (locked)
    );

    dsm dsm (
        .clk      (clk_loop),
        .clear_n  (loop_clear_n),
        .word     (dsm_word),
        .dither   (dsm_dither),
        .run      (dsm_run),
        .recentre (dsm_recentre),
        .carry    (carry)
    );

    // bs and ready are gated again so that they drop at once on pd
    assign bs    = bs_raw && loop_clear_n;
    assign ready = locked && loop_clear_n;

endmodule
