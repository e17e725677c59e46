// Self-checking testbench of the modulator against vectors from the Python model.
`timescale 1ns / 1ps

module hagro_dsm_tb;

    localparam real HALF_PERIOD = 20.0;  // ns, CLK at 25 MHz
    localparam int RESET_CLOCKS = 3;
    localparam int MEAN_PERIODS = 256;
    localparam int DETAIL_LINES = 20;

    logic CLK = 1'b0;
    logic RESET_N;  // unknown until the supply is up
    logic [9:0] FINE = 10'd0;
    logic [7:0] CODE;

    hagro_dsm dut (
        .CLK(CLK),
        .RESET_N(RESET_N),
        .FINE(FINE),
        .CODE(CODE)
    );

    int vectors;
    int periods = 0;
    int resets = 0;
    int means = 0;
    int mismatches = 0;
    int mean_failures = 0;
    int reset_unknowns = 0;
    int reset_errors = 0;
    int details = 0;
    int code_sum = 0;
    int since_reset = 0;
    int window [MEAN_PERIODS];
    int reset_code;
    string path;

    function automatic int unknown_bits(input logic [7:0] value);
        int count = 0;
        for (int bit_index = 0; bit_index < 8; bit_index++)
            if (value[bit_index] !== 1'b0 && value[bit_index] !== 1'b1) count++;
        return count;
    endfunction

    task automatic detail(input string text);
        if (details < DETAIL_LINES) $display("note: %s", text);
        details++;
    endtask

    // Counts unknown bits and a known code other than the reset code.
    task automatic sample_reset(input string when);
        int unknown = unknown_bits(CODE);
        reset_unknowns += unknown;
        if (unknown > 0) detail($sformatf("CODE %b %s", CODE, when));
        else if (CODE !== reset_code[7:0]) begin
            reset_errors++;
            detail($sformatf("CODE %0d %s, expected %0d", CODE, when, reset_code));
        end
    endtask

    // RESET
    // RESET_N is asserted with CLK stopped low and sampled before any edge, then CLK runs for a
    // few periods with RESET_N held. It is released at a falling edge, away from the sampling edge.
    task automatic apply_reset();
        #(HALF_PERIOD);
        RESET_N = 1'b0;
        #(HALF_PERIOD / 2);
        sample_reset("with CLK stopped");
        repeat (RESET_CLOCKS) begin
            #(HALF_PERIOD / 2) CLK = 1'b1;
            #(HALF_PERIOD) CLK = 1'b0;
            sample_reset("with CLK running");
            #(HALF_PERIOD / 2);
        end
        RESET_N = 1'b1;
        resets++;
        code_sum = 0;
        since_reset = 0;
    endtask

    // ONE PERIOD
    // FINE is set half a period ahead of the rising edge, and CODE is read at the falling edge
    // after it.
    task automatic apply_period(input int word, input int expected);
        FINE = word[9:0];
        #(HALF_PERIOD) CLK = 1'b1;
        #(HALF_PERIOD) CLK = 1'b0;
        periods++;
        if (CODE !== expected[7:0]) begin
            mismatches++;
            detail($sformatf("period %0d: FINE %0d gave CODE %b, expected %0d", periods, word, CODE,
                             expected));
        end
        if (since_reset >= MEAN_PERIODS) code_sum -= window[since_reset % MEAN_PERIODS];
        window[since_reset % MEAN_PERIODS] = unknown_bits(CODE) == 0 ? int'(CODE) : 0;
        code_sum += window[since_reset % MEAN_PERIODS];
        since_reset++;
    endtask

    // MEAN CHECK
    // The mean of the last 256 codes since reset must lie within 1/256 of a code of word / 4,
    // that is |4 * sum - 256 * word| <= 4.
    task automatic check_mean(input int word);
        int error;
        means++;
        error = 4 * code_sum - MEAN_PERIODS * word;
        if (since_reset < MEAN_PERIODS || error > 4 || error < -4) begin
            mean_failures++;
            detail($sformatf("mean of %0d codes is %0d/256 against word %0d / 4", since_reset < MEAN_PERIODS ?
                             since_reset : MEAN_PERIODS, code_sum, word));
        end
    endtask

    // POWER-UP
    initial begin
        int operation, first, second, count;

        if (!$value$plusargs("vectors=%s", path)) $fatal(1, "no +vectors=FILE");
        if (!$value$plusargs("reset_code=%d", reset_code)) $fatal(1, "no +reset_code=N");
        vectors = $fopen(path, "r");
        if (vectors == 0) $fatal(1, "cannot open %s", path);

        // RESET_N leaves X for 0 after time 0, so that the power-up assertion is an event
        // however the simulator orders its initial processes.
        #1 RESET_N = 1'b0;
        #(HALF_PERIOD / 2) sample_reset("at power-up, before any edge");

        // VECTORS
        // Lines are "R" (reset), "V FINE CODE" (one period), "M WORD" (mean check).
        while (!$feof(vectors)) begin
            count = $fscanf(vectors, " %c", operation);
            if (count != 1) break;
            case (operation)
                "R": apply_reset();
                "V": begin
                    if ($fscanf(vectors, "%d %d", first, second) != 2) $fatal(1, "bad V line");
                    apply_period(first, second);
                end
                "M": begin
                    if ($fscanf(vectors, "%d", first) != 1) $fatal(1, "bad M line");
                    check_mean(first);
                end
                default: $fatal(1, "unknown vector operation %c", operation);
            endcase
        end
        $fclose(vectors);

        $display("periods = %0d", periods);
        $display("resets = %0d", resets);
        $display("means = %0d", means);
        $display("mismatches = %0d", mismatches);
        $display("mean_failures = %0d", mean_failures);
        $display("reset_errors = %0d", reset_errors);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish(0);
    end

endmodule
