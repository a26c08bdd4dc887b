// Self-checking testbench of lk_trim: reset, every code and select, each bit alone, shadow hold and the sdo chain.
`timescale 1ns/1ps

module lk_trim_tb;

    localparam real HALF_PERIOD = 10.0;    // 20 ns sclk, as in the flow's constraints
    localparam int WIDTH = 14;
    // threshold leaf off with code 10, mux off, stage-two code 2, tail code 4
    localparam logic [WIDTH-1:0] RESET_WORD = {1'b0, 6'd10, 1'b0, 1'b0, 2'd2, 3'd4};

    logic       rst_n;
    logic       sclk;
    logic       sdi;
    logic       le;
    logic       sdo;
    logic [2:0] t;
    logic [1:0] s;
    logic       sel_cs;
    logic       sel_dio;
    logic [5:0] n;
    logic       thr_en;

    int failures = 0;
    int checks = 0;

    lk_trim dut (
        .rst_n(rst_n), .sclk(sclk), .sdi(sdi), .le(le), .sdo(sdo),
        .t(t), .s(s), .sel_cs(sel_cs), .sel_dio(sel_dio), .n(n), .thr_en(thr_en)
    );

    // CHECKS
    // every output, known and equal to the expected shadow word and sdo bit
    task automatic expect_outputs(input logic [WIDTH-1:0] word, input logic sdo_bit, input string what);
        logic [WIDTH:0] seen;
        seen = {thr_en, n, sel_dio, sel_cs, s, t, sdo};
        checks++;
        if ($isunknown(seen) || seen !== {word, sdo_bit}) begin
            failures++;
            $display("FAIL %s at %0d ns: {thr_en, n, sel_dio, sel_cs, s, t} = %b_%b_%b_%b_%b_%b, sdo = %b; expected %b_%b_%b_%b_%b_%b, sdo = %b",
                     what, $time, thr_en, n, sel_dio, sel_cs, s, t, sdo,
                     word[13], word[12:7], word[6], word[5], word[4:3], word[2:0], sdo_bit);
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
    task automatic shift_word(input logic [WIDTH-1:0] word, input logic [WIDTH-1:0] held,
                              input logic [WIDTH-1:0] previous, input string what);
        logic [2*WIDTH-1:0] chain;
        chain = {previous, word};
        for (int k = WIDTH - 1; k >= 0; k--) begin
            shift_bit(word[k]);
            expect_outputs(held, chain[2*WIDTH-1 - (WIDTH - k)], {what, ", shifting"});
        end
    endtask

    function automatic logic [WIDTH-1:0] code_word(input int tail, input int stage_two, input int threshold,
                                                   input logic cs, input logic dio, input logic enable);
        return {enable, 6'(threshold), dio, cs, 2'(stage_two), 3'(tail)};
    endfunction

    logic [WIDTH-1:0] shadow_word;
    logic [WIDTH-1:0] shift_word_now;
    logic [WIDTH-1:0] word;
    logic [2:0] select;
    int tail;
    int stage_two;
    int threshold;

    // load `word` and check it in the shadow and on sdo
    task automatic load(input logic [WIDTH-1:0] next, input string what);
        shift_word(next, shadow_word, shift_word_now, what);
        shift_word_now = next;
        latch();
        shadow_word = next;
        expect_outputs(shadow_word, shift_word_now[WIDTH-1], {what, " latched"});
    endtask

    initial begin
        // RESET
        sclk = 1'b0;
        sdi = 1'b0;
        le = 1'b0;
        rst_n = 1'b0;
        #1 expect_outputs(RESET_WORD, RESET_WORD[WIDTH-1], "in reset, before any sclk edge");
        clock_edge();
        expect_outputs(RESET_WORD, RESET_WORD[WIDTH-1], "in reset, sclk running");
        rst_n = 1'b1;
        #1 expect_outputs(RESET_WORD, RESET_WORD[WIDTH-1], "right after reset");
        // the reset code spelt out field by field, apart from RESET_WORD above
        if (t !== 3'd4 || s !== 2'd2 || n !== 6'd10 || thr_en !== 1'b0 || sel_cs !== 1'b0 || sel_dio !== 1'b0) begin
            failures++;
            $display("FAIL reset code is (%0d,%0d), n = %0d, thr_en = %b, selects %b%b; expected (4,2), n = 10, thr_en = 0, selects 00",
                     t, s, n, thr_en, sel_dio, sel_cs);
        end
        checks++;
        shadow_word = RESET_WORD;
        shift_word_now = RESET_WORD;

        // A LATCH AFTER RESET KEEPS THE MIDPOINT CODE
        latch();
        expect_outputs(RESET_WORD, RESET_WORD[WIDTH-1], "latch straight after reset");

        // EVERY CODE, EACH SELECT
        // 64 words: every bias code twice, every threshold code once
        // (n = 37 k + 10 mod 64, 37 odd), and the selects cs, dio and thr_en
        // through all eight settings, each bias code with two of them; the
        // shadow holds while the next word shifts
        for (int k = 0; k < 64; k++) begin
            tail = k % 8;
            stage_two = (k / 8) % 4;
            threshold = (37 * k + 10) % 64;
            select = 3'(tail + stage_two + 4 * (k / 32) + 1);
            word = code_word(tail, stage_two, threshold, select[0], select[1], select[2]);
            load(word, $sformatf("code (%0d,%0d), n = %0d, thr_en = %b", tail, stage_two, threshold, select[2]));
        end

        // EACH BIT ALONE
        // a single one walks from t0 to thr_en, so a bit wired to its neighbour's place shows
        for (int k = 0; k < WIDTH; k++)
            load(WIDTH'(1) << k, $sformatf("bit %0d alone", k));

        // LE HIGH DOES NOT SHIFT
        // three latch edges with sdi at 1: the shift register and sdo keep the last word
        le = 1'b1;
        sdi = 1'b1;
        repeat (3) clock_edge();
        le = 1'b0;
        expect_outputs(shadow_word, shift_word_now[WIDTH-1], "le held high for three edges");
        shift_word(14'b10101010101010, shadow_word, shift_word_now, "after le held high");
        shift_word_now = 14'b10101010101010;

        // SDO CHAIN
        // a second register behind sdo would see this word fourteen edges later
        shift_word(14'b01100110011001, shadow_word, shift_word_now, "chain");
        shift_word_now = 14'b01100110011001;

        // ASYNCHRONOUS RESET
        // with sclk stopped, reset must reach both registers at once
        latch();
        shadow_word = shift_word_now;
        expect_outputs(shadow_word, shift_word_now[WIDTH-1], "word before reset");
        #3 rst_n = 1'b0;
        #1 expect_outputs(RESET_WORD, RESET_WORD[WIDTH-1], "reset with sclk stopped");
        #3 rst_n = 1'b1;
        #1 expect_outputs(RESET_WORD, RESET_WORD[WIDTH-1], "after reset with sclk stopped");
        shift_word(14'b11111111111111, RESET_WORD, RESET_WORD, "shift out after reset");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
