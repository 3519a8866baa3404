// Restoring division by the fixed window sum, one quotient bit a cycle: first the mean
// square, then the mean magnitude. The quotient keeps the mean after the last step.
module power_divider #(
    parameter int FIRST_BITS   = 53,
    parameter int SECOND_BITS  = 52,
    parameter int SHIFT        = 16,
    parameter int MEAN_BITS    = 24,
    parameter int SQUARE_BITS  = 44,
    parameter longint DIVISOR  = 13050818,
    parameter int DIVISOR_BITS = 27
) (
    input  logic                          clk,
    input  logic                          rst_n,
    input  logic                          start,
    input  logic signed [FIRST_BITS-1:0]  first,
    input  logic        [SECOND_BITS-1:0] second,
    output logic        [MEAN_BITS-1:0]   mean,
    output logic        [SQUARE_BITS-1:0] mean_square,
    output logic                          square_ready,
    output logic                          ready
);

    localparam int DIVIDEND_BITS = FIRST_BITS > SECOND_BITS ? FIRST_BITS : SECOND_BITS;
    localparam int COUNT_BITS = $clog2(DIVIDEND_BITS + SHIFT + 1);
    localparam logic [DIVISOR_BITS:0] DIVISOR_VALUE = DIVISOR;
    localparam logic [SQUARE_BITS-1:0] SQUARE_LIMIT = {1'b0, {(SQUARE_BITS - 1){1'b1}}};

    typedef enum logic [1:0] {IDLE, SQUARE, MEAN} phase_t;

    logic [DIVIDEND_BITS-1:0] quotient;
    logic [DIVISOR_BITS-1:0] remainder;
    logic [DIVISOR_BITS:0] trial;
    logic [COUNT_BITS-1:0] steps;
    logic low_zeros, overflow;
    phase_t phase;
    logic [FIRST_BITS-1:0] magnitude;

    assign magnitude = first < 0 ? -first : first;

    // the last SHIFT steps of the mean square bring in the zeros below its dividend, while
    // the quotient's high bits leave the register and only mark an overflow
    assign low_zeros = phase == SQUARE && steps <= COUNT_BITS'(SHIFT);
    assign trial = {remainder, quotient[DIVIDEND_BITS-1] && !low_zeros};

    assign mean = quotient[MEAN_BITS-1:0];
    assign mean_square = overflow || |quotient[DIVIDEND_BITS-1:SQUARE_BITS-1] ? SQUARE_LIMIT
                                                                             : quotient[SQUARE_BITS-1:0];
    assign square_ready = phase == SQUARE && steps == 0;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            quotient <= '0;
            remainder <= '0;
            steps <= '0;
            overflow <= 1'b0;
            phase <= IDLE;
            ready <= 1'b0;
        end else begin
            ready <= 1'b0;
            if (start) begin
                quotient <= DIVIDEND_BITS'(second);
                remainder <= '0;
                overflow <= 1'b0;
                steps <= COUNT_BITS'(DIVIDEND_BITS + SHIFT);
                phase <= SQUARE;
            end else if (steps != 0) begin
                if (low_zeros && quotient[DIVIDEND_BITS-1])
                    overflow <= 1'b1;
                if (trial >= DIVISOR_VALUE) begin
                    remainder <= DIVISOR_BITS'(trial - DIVISOR_VALUE);
                    quotient <= {quotient[DIVIDEND_BITS-2:0], 1'b1};
                end else begin
                    remainder <= trial[DIVISOR_BITS-1:0];
                    quotient <= {quotient[DIVIDEND_BITS-2:0], 1'b0};
                end
                steps <= steps - 1'b1;
            end else if (phase == SQUARE) begin
                quotient <= DIVIDEND_BITS'(magnitude);
                remainder <= '0;
                steps <= COUNT_BITS'(FIRST_BITS);
                phase <= MEAN;
            end else if (phase == MEAN) begin
                ready <= 1'b1;
                phase <= IDLE;
            end
        end
    end

endmodule
