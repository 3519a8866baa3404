// Lossless two-integrator resonator in exact integer arithmetic, a12 = 2^-6.
// Every update is a shear by a rounded function of the other state, so the map is
// invertible on the integers and the orbit closes: the amplitude cannot drift.
// a21 is 101 2^6, 101 2^10 or 79 2^11, so the product is three adds of shifted
// states and a choice of shift in place of a multiplier.
module stimulus_resonator #(
    parameter int FREQUENCY_BITS  = 24,
    parameter int START_BITS      = 40,
    parameter int QUADRATURE_BITS = 34,
    parameter int STATE_BITS      = 31,
    parameter int GUARD_BITS      = 10,
    parameter int SINE_BITS       = 24,
    parameter int SHIFT           = 6
) (
    input  logic                         clk,
    input  logic                         rst_n,
    input  logic                         run,
    input  logic [1:0]                   tone,
    input  logic signed [START_BITS-1:0] start,
    output logic signed [SINE_BITS-1:0]  sine
);

    // 101 q stays below 2^39.7 for a quadrature of 34 bits
    localparam int ODD_BITS = QUADRATURE_BITS + 8;
    localparam int FAST_SHIFT = FREQUENCY_BITS - 6;
    localparam int SLOW_SHIFT = FREQUENCY_BITS - 10;
    localparam int TRACK_SHIFT = FREQUENCY_BITS - 11;

    logic signed [QUADRATURE_BITS-1:0] quadrature, quadrature_clamped;
    logic signed [STATE_BITS-1:0]      state;
    logic signed [QUADRATURE_BITS:0]   quadrature_next;
    logic signed [STATE_BITS:0]        state_next;
    logic signed [ODD_BITS-1:0]        fivefold, odd, rounded_odd;
    logic signed [STATE_BITS:0]        step;
    logic track, slow;

    localparam logic signed [QUADRATURE_BITS:0] QUADRATURE_LIMIT = {2'b00, {(QUADRATURE_BITS - 1){1'b1}}};
    localparam logic signed [STATE_BITS:0] STATE_LIMIT = {2'b00, {(STATE_BITS - 1){1'b1}}};

    function automatic logic signed [QUADRATURE_BITS-1:0] clamp_quadrature(
            input logic signed [QUADRATURE_BITS:0] value);
        if (value > QUADRATURE_LIMIT) return QUADRATURE_LIMIT[QUADRATURE_BITS-1:0];
        if (value < -QUADRATURE_LIMIT) return -QUADRATURE_LIMIT[QUADRATURE_BITS-1:0];
        return value[QUADRATURE_BITS-1:0];
    endfunction

    function automatic logic signed [STATE_BITS-1:0] clamp_state(input logic signed [STATE_BITS:0] value);
        if (value > STATE_LIMIT) return STATE_LIMIT[STATE_BITS-1:0];
        if (value < -STATE_LIMIT) return -STATE_LIMIT[STATE_BITS-1:0];
        return value[STATE_BITS-1:0];
    endfunction

    // a21 words: 1 kHz at 2.56 MHz (6464), 1 kHz at 640 kHz (103424), period near 512 (161792)
    assign track = tone == 2'd2;
    assign slow = tone == 2'd1;

    // 101 q = 20 (5 q) + q and 79 q = 16 (5 q) - q; the rounding of a21 q >> 24 moves
    // ahead of the shift by 2^6, 2^10 or 2^11, which leaves it exact
    always_comb begin
        quadrature_next = quadrature - ((state + (1 <<< (SHIFT - 1))) >>> SHIFT);
        quadrature_clamped = clamp_quadrature(quadrature_next);
        fivefold = ODD_BITS'(quadrature_clamped) + (ODD_BITS'(quadrature_clamped) <<< 2);
        odd = (fivefold <<< 4) + (track ? -ODD_BITS'(quadrature_clamped) : ODD_BITS'(quadrature_clamped))
            + (track ? '0 : fivefold <<< 2);
        rounded_odd = odd + (track ? ODD_BITS'(1 <<< (TRACK_SHIFT - 1)) : slow ? ODD_BITS'(1 <<< (SLOW_SHIFT - 1))
                                                                               : ODD_BITS'(1 <<< (FAST_SHIFT - 1)));
        step = (STATE_BITS + 1)'(track ? rounded_odd >>> TRACK_SHIFT
                                 : slow ? rounded_odd >>> SLOW_SHIFT : rounded_odd >>> FAST_SHIFT);
        state_next = state + step;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            quadrature <= start[QUADRATURE_BITS-1:0];
            state <= '0;
        end else if (run) begin
            quadrature <= quadrature_clamped;
            state <= clamp_state(state_next);
        end
    end

    // rounded sine on the modulator's full-scale grid
    logic signed [STATE_BITS:0] rounded;
    assign rounded = (state + (1 <<< (GUARD_BITS - 1))) >>> GUARD_BITS;
    assign sine = SINE_BITS'(rounded);

    logic unused;
    assign unused = ^{start[START_BITS-1:QUADRATURE_BITS], rounded[STATE_BITS:SINE_BITS], rounded_odd[TRACK_SHIFT-1:0]};

endmodule
