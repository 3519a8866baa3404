// Third-order one-bit modulator, CIFB with unity signal transfer.
// Coefficients a = (12, 74, 205)/256 place the noise transfer function's poles
// for a maximum out-of-band gain of 1.5.
module stimulus_modulator #(
    parameter int SINE_BITS       = 24,
    parameter int FULL_SCALE_BITS = 20,
    parameter int STATE_BITS      = 28,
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

    localparam logic signed [STATE_BITS-1:0] LIMIT = {1'b0, {(STATE_BITS - 1){1'b1}}};
    localparam logic signed [STATE_BITS+1:0] FULL = 1 <<< FULL_SCALE_BITS;
    localparam logic signed [STATE_BITS+1:0] OVERLOAD_LIMIT = 4 <<< FULL_SCALE_BITS;

    logic signed [STATE_BITS-1:0] x1, x2, x3;
    logic signed [STATE_BITS+1:0] quantizer, error;
    logic signed [STATE_BITS+1:0] x1_next, x2_next, x3_next;
    logic bit_next;

    function automatic logic signed [STATE_BITS-1:0] clamp(input logic signed [STATE_BITS+1:0] value);
        if (value > LIMIT) return LIMIT;
        if (value < -LIMIT) return -LIMIT;
        return value[STATE_BITS-1:0];
    endfunction

    function automatic logic signed [STATE_BITS+1:0] scale(input logic signed [STATE_BITS+1:0] value, input int coefficient);
        logic signed [STATE_BITS+COEFFICIENT_BITS+1:0] product;
        product = value * coefficient;
        return product >>> COEFFICIENT_BITS;
    endfunction

    always_comb begin
        quantizer = x3 + sine;
        bit_next = quantizer >= 0;
        error = sine - (bit_next ? FULL : -FULL);
        x1_next = x1 + scale(error, A1);
        x2_next = x2 + x1 + scale(error, A2);
        x3_next = x3 + x2 + scale(error, A3);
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
