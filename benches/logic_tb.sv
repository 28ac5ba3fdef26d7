// teatouchlock_logic against the model's vectors, one line a quarter reference period
`timescale 1ns / 1ps

module logic_tb;

    localparam realtime TICK = 41.667;
    localparam realtime SETTLE = 20.0;
    localparam integer INPUTS = 8;
    localparam integer OUTPUTS = 11;
    localparam integer SHOWN = 10;

    logic       ref_clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       pd = 1'b1;
    logic       dec = 1'b0;
    logic [4:0] coarse = '0;
    logic [7:0] tail = '0;
    logic [3:0] kp = '0;
    logic [3:0] ki = '0;
    logic       clk_cmp, kick, en, bs, ready, settle;
    logic [6:0] freq;
    logic [4:0] coarse_q;
    logic [7:0] tail_q;

    teatouchlock_logic dut (
        .ref_clk (ref_clk), .pd (pd), .rst_n (rst_n), .dec (dec), .coarse (coarse), .tail (tail),
        .kp (kp), .ki (ki), .clk_cmp (clk_cmp), .kick (kick), .settle (settle), .en (en), .bs (bs), .ready (ready),
        .freq (freq), .coarse_q (coarse_q), .tail_q (tail_q)
    );

    // vector fields
    string       names [0:INPUTS + OUTPUTS - 1] = '{
        "ref_clk", "rst_n", "pd", "dec", "coarse", "tail", "kp", "ki",
        "clk_cmp", "kick", "en", "bs", "ready", "settle", "freq", "coarse_q", "tail_q", "counts", "dsm"};
    integer      widths [0:INPUTS + OUTPUTS - 1] = '{
        1, 1, 1, 1, 5, 8, 4, 4, 1, 1, 1, 1, 1, 1, 7, 5, 8, 22, 16};
    logic [31:0] field [0:INPUTS + OUTPUTS - 1];
    logic [31:0] observed [0:OUTPUTS - 1];

    string  path, line, word, case_name, extra;
    integer file, count, index, number, vectors, failures, case_vectors, case_failures, declared;
    logic   ended;

    task automatic garbled(input string why);
        $display("error: %s, line %0d of %s: %s", why, number, path, line);
        $fatal(1);
    endtask

    task automatic close_case;
        if (case_name != "")
            $display("# case %s: %0d vectors, %0d mismatches", case_name, case_vectors, case_failures);
    endtask

    // The counts and dsm columns are the integrator and the delta-sigma input inside the top.
    task automatic compare;
        observed[0] = clk_cmp;
        observed[1] = kick;
        observed[2] = en;
        observed[3] = bs;
        observed[4] = ready;
        observed[5] = settle;
        observed[6] = freq;
        observed[7] = coarse_q;
        observed[8] = tail_q;
        observed[9] = dut.integrator;
        observed[10] = dut.dsm_word;
        for (int k = 0; k < OUTPUTS; k++) begin
            if (field[INPUTS + k] === 32'bx) continue;
            if (observed[k] !== field[INPUTS + k]) begin
                failures++;
                case_failures++;
                if (failures <= SHOWN)
                    $display("mismatch: case %s, vector %0d (line %0d), %0t, %s is %0h, expected %0h",
                             case_name, case_vectors, number, $realtime, names[INPUTS + k], observed[k],
                             field[INPUTS + k]);
            end
        end
    endtask

    initial begin
        if (!$value$plusargs("vectors=%s", path)) $fatal(1, "error: need +vectors=FILE");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "error: cannot open %s", path);
        vectors = 0;
        failures = 0;
        number = 0;
        case_name = "";
        ended = 1'b0;

        // rst_n starts high, so the first vector's rst_n = 0 is a real edge
        #(TICK);
        while (!ended) begin
            if ($fgets(line, file) == 0) begin
                number++;
                line = "";
                garbled("file ends without its end line");
            end
            number++;
            if (line.len() == 0 || line[0] == "#" || line == "\n") continue;

            if ($sscanf(line, "%s", word) != 1) garbled("empty record");
            if (word == "case") begin
                close_case();
                if ($sscanf(line, "case %s %s", case_name, extra) != 1) garbled("bad case line");
                case_vectors = 0;
                case_failures = 0;
            end else if (word == "end") begin
                if ($sscanf(line, "end %d %s", declared, extra) != 1) garbled("bad end line");
                if (declared != vectors) garbled("vector count differs from the end line");
                ended = 1'b1;
            end else if (word == "v") begin
                if (case_name == "") garbled("vector before any case");
                count = $sscanf(line, "v %h %h %h %h %h %h %h %h %h %h %h %h %h %h %h %h %h %h %h %s",
                                field[0], field[1], field[2], field[3], field[4], field[5],
                                field[6], field[7], field[8], field[9], field[10], field[11],
                                field[12], field[13], field[14], field[15], field[16], field[17],
                                field[18], extra);
                if (count != INPUTS + OUTPUTS) garbled("wrong number of fields");
                for (index = 0; index < INPUTS + OUTPUTS; index++) begin
                    if (index < INPUTS && $isunknown(field[index])) garbled("unknown input");
                    if ($isunknown(field[index]) && field[index] !== 32'bx) garbled("partly unknown field");
                    if (!$isunknown(field[index]) && (field[index] >> widths[index]) != 0)
                        garbled("value too wide");
                end

                ref_clk = field[0][0];
                rst_n   = field[1][0];
                pd      = field[2][0];
                dec     = field[3][0];
                coarse  = field[4][4:0];
                tail    = field[5][7:0];
                kp      = field[6][3:0];
                ki      = field[7][3:0];
                vectors++;
                case_vectors++;
                #(SETTLE);
                compare();
                #(TICK - SETTLE);
            end else begin
                garbled("unknown record");
            end
        end
        close_case();
        $display("vectors = %0d", vectors);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
