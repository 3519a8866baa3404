// Third-order one-bit modulator, CIFB with unity signal transfer.
// Coefficients a = (12, 74, 205)/256 place the noise transfer function's poles
// for a maximum out-of-band gain of 1.5.
module stimulus_modulator #(
    parameter int SINE_BITS       = 24,
    parameter int FULL_SCALE_BITS = 20,
    parameter int STATE_BITS      = 24,
    parameter int COEFFICIENT_BITS = 8,
    parameter int A1 = 12,
    parameter int A2 = 74,
    parameter int A3 = 205
) (
    input  logic                        clk,
    input  logic                        rst_n,
    input  logic                        run,
    input  logic signed [SINE_BITS-1:0] sine,
    output logic                        stim,
    output logic                        overload
);

    localparam int WIDE_BITS = STATE_BITS + 2;
    localparam logic signed [WIDE_BITS-1:0] LIMIT = {3'b000, {(STATE_BITS - 1){1'b1}}};
    localparam logic signed [WIDE_BITS-1:0] OVERLOAD_LIMIT = 4 <<< FULL_SCALE_BITS;

    // a (sine -+ 2^20) >> 8 is (a sine >> 8) -+ a 2^12, because a 2^20 is a multiple of 2^8
    localparam int FEEDBACK_SHIFT = FULL_SCALE_BITS - COEFFICIENT_BITS;
    localparam logic signed [WIDE_BITS-1:0] FEEDBACK1 = A1 <<< FEEDBACK_SHIFT;
    localparam logic signed [WIDE_BITS-1:0] FEEDBACK2 = A2 <<< FEEDBACK_SHIFT;
    localparam logic signed [WIDE_BITS-1:0] FEEDBACK3 = A3 <<< FEEDBACK_SHIFT;

    logic signed [STATE_BITS-1:0] x1, x2, x3;
    localparam int PRODUCT_BITS = SINE_BITS + COEFFICIENT_BITS;

    logic signed [PRODUCT_BITS-1:0] long_sine, threefold, fivefold, twelvefold;
    logic signed [WIDE_BITS-1:0] quantizer, scaled1, scaled2, scaled3;
    logic signed [WIDE_BITS-1:0] x1_next, x2_next, x3_next;
    logic bit_next;

    function automatic logic signed [STATE_BITS-1:0] clamp(input logic signed [WIDE_BITS-1:0] value);
        if (value > LIMIT) return LIMIT[STATE_BITS-1:0];
        if (value < -LIMIT) return -LIMIT[STATE_BITS-1:0];
        return value[STATE_BITS-1:0];
    endfunction

    // 12 = 4 (3), 74 = 64 + 2 (5), 205 = 16 (12) + 12 + 1
    always_comb begin
        long_sine = PRODUCT_BITS'(sine);
        threefold = long_sine + (long_sine <<< 1);
        fivefold = long_sine + (long_sine <<< 2);
        twelvefold = threefold <<< 2;
        scaled1 = WIDE_BITS'(twelvefold >>> COEFFICIENT_BITS);
        scaled2 = WIDE_BITS'(((long_sine <<< 6) + (fivefold <<< 1)) >>> COEFFICIENT_BITS);
        scaled3 = WIDE_BITS'(((twelvefold <<< 4) + twelvefold + long_sine) >>> COEFFICIENT_BITS);

        quantizer = x3 + WIDE_BITS'(sine);
        bit_next = quantizer >= 0;
        x1_next = x1 + scaled1 + (bit_next ? -FEEDBACK1 : FEEDBACK1);
        x2_next = x2 + x1 + scaled2 + (bit_next ? -FEEDBACK2 : FEEDBACK2);
        x3_next = x3 + x2 + scaled3 + (bit_next ? -FEEDBACK3 : FEEDBACK3);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            x1 <= '0;
            x2 <= '0;
            x3 <= '0;
            stim <= 1'b0;
            overload <= 1'b0;
        end else if (run) begin
            x1 <= clamp(x1_next);
            x2 <= clamp(x2_next);
            x3 <= clamp(x3_next);
            stim <= bit_next;
            if (quantizer > OVERLOAD_LIMIT || quantizer < -OVERLOAD_LIMIT)
                overload <= 1'b1;
        end
    end

endmodule
