// Serial trim register that holds lonknob's bias and threshold codes and test-mux selects in a shadow copy.
`timescale 1ns/1ps

module lk_trim (
    input  logic       rst_n,    // asynchronous, gives the midpoint code
    input  logic       sclk,
    input  logic       sdi,
    input  logic       le,       // high: copy the shift register on the next sclk edge
    output logic       sdo,      // for a chain
    output logic [2:0] t,        // tail code
    output logic [1:0] s,        // stage-two code
    output logic       sel_cs,
    output logic       sel_dio,
    output logic [5:0] n,        // threshold code
    output logic       thr_en    // threshold leaf on
);

    // threshold leaf off with code 10, mux off, stage-two code 2, tail code 4
    localparam logic [13:0] RESET_WORD = {1'b0, 6'd10, 1'b0, 1'b0, 2'd2, 3'd4};

    logic [13:0] shift;
    logic [13:0] shadow;

    // SHIFT REGISTER
    always_ff @(posedge sclk or negedge rst_n) begin
        if (!rst_n)
            shift <= RESET_WORD;
        else if (!le)
            shift <= {shift[12:0], sdi};
    end

    // SHADOW REGISTER
    always_ff @(posedge sclk or negedge rst_n) begin
        if (!rst_n)
            shadow <= RESET_WORD;
        else if (le)
            shadow <= shift;
    end

    assign sdo = shift[13];
    assign {thr_en, n, sel_dio, sel_cs, s, t} = shadow;

endmodule
