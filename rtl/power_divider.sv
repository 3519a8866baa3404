// Restoring division by the fixed window sum, one quotient bit a cycle: first the mean
// magnitude, then the mean square.
module power_divider #(
    parameter int FIRST_BITS   = 51,
    parameter int SECOND_BITS  = 50,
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
    output logic                          ready
);

    localparam int DIVIDEND_BITS = SECOND_BITS + SHIFT;
    localparam int COUNT_BITS = $clog2(DIVIDEND_BITS + 1);
    localparam logic [DIVISOR_BITS:0] DIVISOR_VALUE = DIVISOR;
    localparam logic [SQUARE_BITS-1:0] SQUARE_LIMIT = {1'b0, {(SQUARE_BITS - 1){1'b1}}};

    typedef enum logic [1:0] {IDLE, MEAN, SQUARE} phase_t;

    logic [DIVIDEND_BITS-1:0] quotient;
    logic [DIVISOR_BITS-1:0] remainder;
    logic [DIVISOR_BITS:0] trial;
    logic [COUNT_BITS-1:0] steps;
    phase_t phase;
    logic [FIRST_BITS-1:0] magnitude;

    assign magnitude = first < 0 ? -first : first;
    assign trial = {remainder, quotient[DIVIDEND_BITS-1]};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            quotient <= '0;
            remainder <= '0;
            steps <= '0;
            phase <= IDLE;
            mean <= '0;
            mean_square <= '0;
            ready <= 1'b0;
        end else begin
            ready <= 1'b0;
            if (start) begin
                quotient <= DIVIDEND_BITS'(magnitude);
                remainder <= '0;
                steps <= COUNT_BITS'(DIVIDEND_BITS);
                phase <= MEAN;
            end else if (steps != 0) begin
                if (trial >= DIVISOR_VALUE) begin
                    remainder <= DIVISOR_BITS'(trial - DIVISOR_VALUE);
                    quotient <= {quotient[DIVIDEND_BITS-2:0], 1'b1};
                end else begin
                    remainder <= trial[DIVISOR_BITS-1:0];
                    quotient <= {quotient[DIVIDEND_BITS-2:0], 1'b0};
                end
                steps <= steps - 1'b1;
            end else if (phase == MEAN) begin
                mean <= quotient[MEAN_BITS-1:0];
                quotient <= {second, SHIFT'(0)};
                remainder <= '0;
                steps <= COUNT_BITS'(DIVIDEND_BITS);
                phase <= SQUARE;
            end else if (phase == SQUARE) begin
                mean_square <= |quotient[DIVIDEND_BITS-1:SQUARE_BITS-1] ? SQUARE_LIMIT
                                                                         : quotient[SQUARE_BITS-1:0];
                ready <= 1'b1;
                phase <= IDLE;
            end
        end
    end

endmodule
