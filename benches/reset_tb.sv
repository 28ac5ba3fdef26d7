// Unknown outputs of teatouchlock_logic through rst_n and pd in every order
`timescale 1ns / 1ps

module reset_tb;

    localparam realtime HALF = 83.333;
    localparam realtime LOOK = 2.0;
    localparam realtime GAP = 150.0;
    localparam realtime HOLD = 600.0;
    localparam integer SHOWN = 10;
    localparam integer BITS = 26;

    logic       ref_clk = 1'b0;
    logic       running = 1'b1;
    logic       rst_n = 1'b1;
    logic       pd = 1'b1;
    logic       dec = 1'b0;
    logic [4:0] coarse = 5'd22;
    logic [7:0] tail = 8'd90;
    logic [3:0] kp = 4'd9;
    logic [3:0] ki = 4'd9;
    logic       clk_cmp, kick, settle, en, bs, ready;
    logic [6:0] freq;
    logic [4:0] coarse_q;
    logic [7:0] tail_q;
    logic [BITS - 1:0] outputs;

    teatouchlock_logic dut (
        .ref_clk (ref_clk), .pd (pd), .rst_n (rst_n), .dec (dec), .coarse (coarse), .tail (tail),
        .kp (kp), .ki (ki), .clk_cmp (clk_cmp), .kick (kick), .settle (settle), .en (en), .bs (bs), .ready (ready),
        .freq (freq), .coarse_q (coarse_q), .tail_q (tail_q)
    );

    assign outputs = {settle, clk_cmp, kick, en, bs, ready, freq, coarse_q, tail_q};

    // reference, stopped at whatever level it holds
    always #(HALF) if (running) ref_clk = ~ref_clk;

    // pseudo-random decisions, so the loop leaves the search
    logic [15:0] lfsr = 16'hACE1;

    always @(posedge ref_clk) begin
        #10;
        lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        dec  = lfsr[0];
    end

    // unknown bits, counted a little after every event
    string  scenario = "power_up";
    integer checks = 0, unknown = 0, scenario_checks = 0, scenario_unknown = 0, shown = 0;
    logic   armed = 1'b0;

    function automatic string bit_names(input logic [BITS - 1:0] value);
        string text = "";
        if ($isunknown(value[25]))    text = {text, " settle"};
        if ($isunknown(value[24]))    text = {text, " clk_cmp"};
        if ($isunknown(value[23]))    text = {text, " kick"};
        if ($isunknown(value[22]))    text = {text, " en"};
        if ($isunknown(value[21]))    text = {text, " bs"};
        if ($isunknown(value[20]))    text = {text, " ready"};
        if ($isunknown(value[19:13])) text = {text, " freq"};
        if ($isunknown(value[12:8]))  text = {text, " coarse_q"};
        if ($isunknown(value[7:0]))   text = {text, " tail_q"};
        return text;
    endfunction

    task automatic check;
        integer count = 0;
        for (int k = 0; k < BITS; k++)
            if ($isunknown(outputs[k])) count++;
        checks++;
        scenario_checks++;
        unknown += count;
        scenario_unknown += count;
        if (count > 0 && shown < SHOWN) begin
            shown++;
            $display("unknown: %s, %0t, rst_n %b pd %b ref_clk %b,%s", scenario, $realtime, rst_n, pd,
                     ref_clk, bit_names(outputs));
        end
    endtask

    always @(ref_clk or rst_n or pd)
        if (armed) fork
            begin
                #(LOOK);
                check();
            end
        join_none

    initial begin
        @(negedge rst_n);
        #(LOOK);
        armed = 1'b1;
        check();
    end

    task automatic begin_scenario(input string name);
        if (armed)
            $display("# scenario %s: %0d checks, %0d unknown bits", scenario, scenario_checks, scenario_unknown);
        scenario = name;
        scenario_checks = 0;
        scenario_unknown = 0;
    endtask

    task automatic periods(input integer count);
        repeat (count) #(2 * HALF);
    endtask

    task automatic stop_clock(input logic level);
        running = 1'b1;
        if (ref_clk !== level) @(ref_clk);
        running = 1'b0;
        #(HALF);
    endtask

    task automatic start_clock;
        running = 1'b1;
    endtask

    // order codes: 0 rst_n first, 1 pd first, 2 both at once
    task automatic reset_order(input integer assert_order, input integer release_order);
        case (assert_order)
            0: begin rst_n = 1'b0; #(GAP); pd = 1'b1; end
            1: begin pd = 1'b1; #(GAP); rst_n = 1'b0; end
            default: begin rst_n = 1'b0; pd = 1'b1; end
        endcase
        #(HOLD);
        case (release_order)
            0: begin rst_n = 1'b1; #(GAP); pd = 1'b0; end
            1: begin pd = 1'b0; #(GAP); rst_n = 1'b1; end
            default: begin rst_n = 1'b1; pd = 1'b0; end
        endcase
    endtask

    // one order with the clock running, stopped low or stopped high
    task automatic with_clock(input string name, input integer clock, input integer assert_order,
                              input integer release_order, input integer awake);
        string mode;
        mode = clock == 0 ? "running" : clock == 1 ? "stopped_low" : "stopped_high";
        begin_scenario({name, "_", mode});
        periods(awake);
        if (clock != 0) stop_clock(clock == 2);
        reset_order(assert_order, release_order);
        #(HOLD);
        start_clock();
        periods(awake);
    endtask

    task automatic pd_toggled(input integer clock);
        string mode;
        mode = clock == 0 ? "running" : clock == 1 ? "stopped_low" : "stopped_high";
        begin_scenario({"pd_toggled_in_reset_", mode});
        periods(120);
        if (clock != 0) stop_clock(clock == 2);
        rst_n = 1'b0;
        repeat (3) begin
            #(GAP) pd = 1'b1;
            #(GAP) pd = 1'b0;
        end
        #(GAP) pd = 1'b1;
        #(HOLD) rst_n = 1'b1;
        #(GAP) pd = 1'b0;
        #(HOLD);
        start_clock();
        periods(120);
    endtask

    string names [0:2] = '{"rst_n", "pd", "both"};
    string first;
    integer awake;

    initial begin
        // The first assertion. The macro powers up with pd high and no reset, and rst_n
        // falls with pd still high, or after pd has fallen, or together with pd rising again.
        if (!$value$plusargs("first=%s", first)) $fatal(1, "error: need +first=rst_n|pd|both");
        if (first == "pd") begin
            #100 rst_n = 1'b0;
        end else if (first == "rst_n") begin
            #50 pd = 1'b0;
            #50 rst_n = 1'b0;
        end else if (first == "both") begin
            #50 pd = 1'b0;
            #50;
            rst_n = 1'b0;
            pd = 1'b1;
        end else begin
            $fatal(1, "error: unknown +first=%s", first);
        end
        #(HOLD);
        rst_n = 1'b1;
        #(GAP) pd = 1'b0;

        // every order, the clock running and stopped at both levels
        awake = 60;
        for (int clock = 0; clock < 3; clock++) begin
            for (int assert_order = 0; assert_order < 3; assert_order++)
                for (int release_order = 0; release_order < 3; release_order++) begin
                    with_clock({"assert_", names[assert_order], "_release_", names[release_order]}, clock,
                               assert_order, release_order, awake);
                    awake = awake >= 300 ? 60 : awake + 80;
                end
            pd_toggled(clock);
        end

        // a long wake, then power-down alone and rst_n alone
        begin_scenario("pd_alone");
        periods(400);
        pd = 1'b1;
        #(HOLD) pd = 1'b0;
        periods(400);
        begin_scenario("rst_n_alone");
        rst_n = 1'b0;
        #(HOLD) rst_n = 1'b1;
        periods(400);
        begin_scenario("end");

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown);
        $finish(0);
    end

endmodule
