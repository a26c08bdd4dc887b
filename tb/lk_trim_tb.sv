// Self-checking testbench of lk_trim: reset, every code and select, shadow hold and the sdo chain.
`timescale 1ns/1ps

module lk_trim_tb;

    localparam real HALF_PERIOD = 10.0;    // 20 ns sclk, as in the flow's constraints
    localparam logic [6:0] RESET_WORD = {1'b0, 1'b0, 2'd2, 3'd4};

    logic       rst_n;
    logic       sclk;
    logic       sdi;
    logic       le;
    logic       sdo;
    logic [2:0] t;
    logic [1:0] s;
    logic       sel_cs;
    logic       sel_dio;

    int failures = 0;
    int checks = 0;

    lk_trim dut (
        .rst_n(rst_n), .sclk(sclk), .sdi(sdi), .le(le), .sdo(sdo),
        .t(t), .s(s), .sel_cs(sel_cs), .sel_dio(sel_dio)
    );

    // CHECKS
    // every output, known and equal to the expected shadow word and sdo bit
    task automatic expect_outputs(input logic [6:0] word, input logic sdo_bit, input string what);
        logic [7:0] seen;
        seen = {sel_dio, sel_cs, s, t, sdo};
        checks++;
        if ($isunknown(seen) || seen !== {word, sdo_bit}) begin
            failures++;
            $display("FAIL %s at %0t ns: {sel_dio, sel_cs, s, t} = %b_%b_%b_%b, sdo = %b; expected %b_%b_%b_%b, sdo = %b",
                     what, $time, sel_dio, sel_cs, s, t, sdo,
                     word[6], word[5], word[4:3], word[2:0], sdo_bit);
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
    task automatic shift_word(input logic [6:0] word, input logic [6:0] held,
                              input logic [6:0] previous, input string what);
        logic [13:0] chain;
        chain = {previous, word};
        for (int k = 6; k >= 0; k--) begin
            shift_bit(word[k]);
            expect_outputs(held, chain[13 - (7 - k)], {what, ", shifting"});
        end
    endtask

    function automatic logic [6:0] code_word(input int tail, input int stage_two,
                                            input logic cs, input logic dio);
        return {dio, cs, 2'(stage_two), 3'(tail)};
    endfunction

    logic [6:0] shadow_word;
    logic [6:0] shift_word_now;
    logic [6:0] word;
    logic [1:0] select;

    initial begin
        // RESET
        sclk = 1'b0;
        sdi = 1'b0;
        le = 1'b0;
        rst_n = 1'b0;
        #1 expect_outputs(RESET_WORD, RESET_WORD[6], "in reset, before any sclk edge");
        clock_edge();
        expect_outputs(RESET_WORD, RESET_WORD[6], "in reset, sclk running");
        rst_n = 1'b1;
        #1 expect_outputs(RESET_WORD, RESET_WORD[6], "right after reset");
        if (t !== 3'd4 || s !== 2'd2 || sel_cs !== 1'b0 || sel_dio !== 1'b0) begin
            failures++;
            $display("FAIL reset code is (%0d,%0d), selects %b%b; expected (4,2), selects 00", t, s, sel_dio, sel_cs);
        end
        checks++;
        shadow_word = RESET_WORD;
        shift_word_now = RESET_WORD;

        // A LATCH AFTER RESET KEEPS THE MIDPOINT CODE
        latch();
        expect_outputs(RESET_WORD, RESET_WORD[6], "latch straight after reset");

        // EVERY CODE, EACH SELECT
        // selects cycle through off, cs, dio and both; the shadow holds while the next word shifts
        for (int tail = 0; tail < 8; tail++) begin
            for (int stage_two = 0; stage_two < 4; stage_two++) begin
                select = 2'(tail + stage_two);
                word = code_word(tail, stage_two, select[0], select[1]);
                shift_word(word, shadow_word, shift_word_now, $sformatf("code (%0d,%0d)", tail, stage_two));
                shift_word_now = word;
                latch();
                shadow_word = word;
                expect_outputs(shadow_word, shift_word_now[6], $sformatf("code (%0d,%0d) latched", tail, stage_two));
            end
        end

        // LE HIGH DOES NOT SHIFT
        // three latch edges with sdi at 1: the shift register and sdo keep the last word
        le = 1'b1;
        sdi = 1'b1;
        repeat (3) clock_edge();
        le = 1'b0;
        expect_outputs(shadow_word, shift_word_now[6], "le held high for three edges");
        shift_word(7'b1010101, shadow_word, shift_word_now, "after le held high");
        shift_word_now = 7'b1010101;

        // SDO CHAIN
        // a second register behind sdo would see this word seven edges later
        shift_word(7'b0110011, shadow_word, shift_word_now, "chain");
        shift_word_now = 7'b0110011;

        // ASYNCHRONOUS RESET
        // with sclk stopped, reset must reach both registers at once
        latch();
        shadow_word = shift_word_now;
        expect_outputs(shadow_word, shift_word_now[6], "word before reset");
        #3 rst_n = 1'b0;
        #1 expect_outputs(RESET_WORD, RESET_WORD[6], "reset with sclk stopped");
        #3 rst_n = 1'b1;
        #1 expect_outputs(RESET_WORD, RESET_WORD[6], "after reset with sclk stopped");
        shift_word(7'b1111111, RESET_WORD, RESET_WORD, "shift out after reset");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
