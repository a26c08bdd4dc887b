// Self-checking testbench of lk_trim: reset, every code and select, shadow hold and the sdo chain.
`timescale 1ns/1ps

module lk_trim_tb;

    localparam real HALF_PERIOD = 10.0;    // 20 ns sclk, as in the flow's constraints
    localparam logic [12:0] RESET_WORD = {5'd4, 1'b0, 1'b0, 1'b0, 2'd2, 3'd4};

    logic       rst_n;
    logic       sclk;
    logic       sdi;
    logic       le;
    logic       sdo;
    logic [2:0] t;
    logic [1:0] s;
    logic       sel_cs;
    logic       sel_dio;
    logic [4:0] n;
    logic       sel_thr;

    int failures = 0;
    int checks = 0;

    lk_trim dut (
        .rst_n(rst_n), .sclk(sclk), .sdi(sdi), .le(le), .sdo(sdo),
        .t(t), .s(s), .sel_cs(sel_cs), .sel_dio(sel_dio), .n(n), .sel_thr(sel_thr)
    );

    // CHECKS
    // every output, known and equal to the expected shadow word and sdo bit
    task automatic expect_outputs(input logic [12:0] word, input logic sdo_bit, input string what);
        logic [13:0] seen;
        seen = {n, sel_thr, sel_dio, sel_cs, s, t, sdo};
        checks++;
        if ($isunknown(seen) || seen !== {word, sdo_bit}) begin
            failures++;
            $display("FAIL %s at %0d ns: {n, sel_thr, sel_dio, sel_cs, s, t} = %b_%b_%b_%b_%b_%b, sdo = %b; expected %b_%b_%b_%b_%b_%b, sdo = %b",
                     what, $time, n, sel_thr, sel_dio, sel_cs, s, t, sdo,
                     word[12:8], word[7], word[6], word[5], word[4:3], word[2:0], sdo_bit);
        end
    endtask

    // STIMULUS
    // data and le change at the falling edge, half a period from the rising one
    task automatic clock_edge();
        #(HALF_PERIOD) sclk = 1'b1;
        #(HALF_PERIOD) sclk = 1'b0;
    endtask

    task automatic shift_bit(input logic bit_in);
        sdi = bit_in;
        le = 1'b0;
        clock_edge();
    endtask

    task automatic latch();
        le = 1'b1;
        sdi = 1'bx;    // ignored while le is high
        clock_edge();
        le = 1'b0;
        sdi = 1'b0;
    endtask

    // Shift a word in MSB first while the shadow must hold `held`; sdo must
    // give back the previous contents `previous`, MSB first.
    task automatic shift_word(input logic [12:0] word, input logic [12:0] held,
                              input logic [12:0] previous, input string what);
        logic [25:0] chain;
        chain = {previous, word};
        for (int k = 12; k >= 0; k--) begin
            shift_bit(word[k]);
            expect_outputs(held, chain[25 - (13 - k)], {what, ", shifting"});
        end
    endtask

    function automatic logic [12:0] code_word(input int tail, input int stage_two, input int threshold,
                                             input logic cs, input logic dio, input logic thr);
        return {5'(threshold), thr, dio, cs, 2'(stage_two), 3'(tail)};
    endfunction

    logic [12:0] shadow_word;
    logic [12:0] shift_word_now;
    logic [12:0] word;
    logic [2:0] select;
    int threshold;

    initial begin
        // RESET
        sclk = 1'b0;
        sdi = 1'b0;
        le = 1'b0;
        rst_n = 1'b0;
        #1 expect_outputs(RESET_WORD, RESET_WORD[12], "in reset, before any sclk edge");
        clock_edge();
        expect_outputs(RESET_WORD, RESET_WORD[12], "in reset, sclk running");
        rst_n = 1'b1;
        #1 expect_outputs(RESET_WORD, RESET_WORD[12], "right after reset");
        if (t !== 3'd4 || s !== 2'd2 || n !== 5'd4 || sel_cs !== 1'b0 || sel_dio !== 1'b0 || sel_thr !== 1'b0) begin
            failures++;
            $display("FAIL reset code is (%0d,%0d), n = %0d, selects %b%b%b; expected (4,2), n = 4, selects 000",
                     t, s, n, sel_thr, sel_dio, sel_cs);
        end
        checks++;
        shadow_word = RESET_WORD;
        shift_word_now = RESET_WORD;

        // A LATCH AFTER RESET KEEPS THE MIDPOINT CODE
        latch();
        expect_outputs(RESET_WORD, RESET_WORD[12], "latch straight after reset");

        // EVERY CODE, EACH SELECT
        // selects cycle through all eight settings of cs, dio and thr, and n = (7 (4 t + s) + 3)
        // mod 32 takes every threshold code once; the shadow holds while the next word shifts
        for (int tail = 0; tail < 8; tail++) begin
            for (int stage_two = 0; stage_two < 4; stage_two++) begin
                select = 3'(tail + stage_two);
                threshold = (7 * (4 * tail + stage_two) + 3) % 32;
                word = code_word(tail, stage_two, threshold, select[0], select[1], select[2]);
                shift_word(word, shadow_word, shift_word_now,
                           $sformatf("code (%0d,%0d), n = %0d", tail, stage_two, threshold));
                shift_word_now = word;
                latch();
                shadow_word = word;
                expect_outputs(shadow_word, shift_word_now[12],
                               $sformatf("code (%0d,%0d), n = %0d latched", tail, stage_two, threshold));
            end
        end

        // LE HIGH DOES NOT SHIFT
        // three latch edges with sdi at 1: the shift register and sdo keep the last word
        le = 1'b1;
        sdi = 1'b1;
        repeat (3) clock_edge();
        le = 1'b0;
        expect_outputs(shadow_word, shift_word_now[12], "le held high for three edges");
        shift_word(13'b1010101010101, shadow_word, shift_word_now, "after le held high");
        shift_word_now = 13'b1010101010101;

        // SDO CHAIN
        // a second register behind sdo would see this word thirteen edges later
        shift_word(13'b0110011001100, shadow_word, shift_word_now, "chain");
        shift_word_now = 13'b0110011001100;

        // ASYNCHRONOUS RESET
        // with sclk stopped, reset must reach both registers at once
        latch();
        shadow_word = shift_word_now;
        expect_outputs(shadow_word, shift_word_now[12], "word before reset");
        #3 rst_n = 1'b0;
        #1 expect_outputs(RESET_WORD, RESET_WORD[12], "reset with sclk stopped");
        #3 rst_n = 1'b1;
        #1 expect_outputs(RESET_WORD, RESET_WORD[12], "after reset with sclk stopped");
        shift_word(13'b1111111111111, RESET_WORD, RESET_WORD, "shift out after reset");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
