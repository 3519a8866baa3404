// Lossless two-integrator resonator in exact integer arithmetic, a12 = 2^-6.
// Every update is a shear by a rounded function of the other state, so the map is
// invertible on the integers and the orbit closes: the amplitude cannot drift.
// a21 is one of three words of four or fewer signed powers of two, so the product is
// three adds of shifted states in place of a multiplier.
module stimulus_resonator #(
    parameter int FREQUENCY_BITS = 24,
    parameter int STATE_BITS     = 40,
    parameter int GUARD_BITS     = 10,
    parameter int SINE_BITS      = 24,
    parameter int SHIFT          = 6
) (
    input  logic                         clk,
    input  logic                         rst_n,
    input  logic                         run,
    input  logic [1:0]                   tone,
    input  logic signed [STATE_BITS-1:0] start,
    output logic signed [SINE_BITS-1:0]  sine
);

    localparam logic signed [STATE_BITS-1:0] LIMIT = {1'b0, {(STATE_BITS - 1){1'b1}}};
    localparam int PRODUCT_BITS = STATE_BITS + FREQUENCY_BITS + 1;

    logic signed [STATE_BITS-1:0] quadrature, state;
    logic signed [STATE_BITS:0]   quadrature_next, state_next;
    logic signed [PRODUCT_BITS-1:0] product, wide;

    // a21 words: 1 kHz at 2.56 MHz (6464), 1 kHz at 640 kHz (103424), period near 512 (161792)
    function automatic logic signed [PRODUCT_BITS-1:0] scaled(input logic signed [PRODUCT_BITS-1:0] value,
                                                               input logic [1:0] select);
        case (select)
            2'd1:    return (value <<< 16) + (value <<< 15) + (value <<< 12) + (value <<< 10);
            2'd2:    return (value <<< 17) + (value <<< 15) - (value <<< 11);
            default: return (value <<< 12) + (value <<< 11) + (value <<< 8) + (value <<< 6);
        endcase
    endfunction

    function automatic logic signed [STATE_BITS-1:0] clamp(input logic signed [STATE_BITS:0] value);
        if (value > LIMIT) return LIMIT;
        if (value < -LIMIT) return -LIMIT;
        return value[STATE_BITS-1:0];
    endfunction

    always_comb begin
        quadrature_next = quadrature - ((state + (1 <<< (SHIFT - 1))) >>> SHIFT);
        wide = PRODUCT_BITS'(clamp(quadrature_next));
        product = scaled(wide, tone);
        state_next = state + ((product + (1 <<< (FREQUENCY_BITS - 1))) >>> FREQUENCY_BITS);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            quadrature <= start;
            state <= '0;
        end else if (run) begin
            quadrature <= clamp(quadrature_next);
            state <= clamp(state_next);
        end
    end

    // rounded sine on the modulator's full-scale grid; the amplitude keeps it in range
    logic signed [STATE_BITS:0] rounded;
    assign rounded = (state + (1 <<< (GUARD_BITS - 1))) >>> GUARD_BITS;
    assign sine = rounded[SINE_BITS-1:0];

    logic unused;
    assign unused = ^rounded[STATE_BITS:SINE_BITS];

endmodule
