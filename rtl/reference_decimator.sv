// sinc4 at 64 of the rounded sine, read two and three cycles before the bit's strobe:
// the fourth integrator is sampled after inputs 60 and 61 of every 64. The integrators
// take the sine of cycle k at edge k, one edge ahead of the bit's, so their taps load
// at counts 59 and 60.
module reference_decimator #(
    parameter int SINE_BITS = 24,
    parameter int WIDTH     = 42,
    parameter int SHIFT     = 4
) (
    input  logic                        clk,
    input  logic                        rst_n,
    input  logic                        capture,
    input  logic                        integrate,
    input  logic signed [SINE_BITS-1:0] sine,
    input  logic [5:0]                  count,
    output logic signed [WIDTH-1:0]     second,
    output logic signed [WIDTH-1:0]     third
);

    localparam int REFERENCE_BITS = SINE_BITS - SHIFT + 1;

    logic signed [REFERENCE_BITS-1:0] reference;
    logic signed [SINE_BITS:0] rounded;
    logic signed [WIDTH-1:0] first, second_sum, third_sum, fourth;
    logic signed [WIDTH-1:0] first_next, second_next, third_next, fourth_next;

    // the bit's comb finishes last and starts the frame
    logic second_ready, third_ready;

    assign rounded = (sine + (1 <<< (SHIFT - 1))) >>> SHIFT;
    assign reference = rounded[REFERENCE_BITS-1:0];

    always_comb begin
        first_next = first + WIDTH'(reference);
        second_next = second_sum + first_next;
        third_next = third_sum + second_next;
        fourth_next = fourth + third_next;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            first <= '0;
            second_sum <= '0;
            third_sum <= '0;
            fourth <= '0;
        end else if (capture) begin
            first <= first_next;
            second_sum <= second_next;
            third_sum <= third_next;
            fourth <= fourth_next;
        end
    end

    serial_comb #(.WIDTH(WIDTH), .ORDER(4)) second_comb (
        .clk, .rst_n,
        .load(integrate && count == 6'd60),
        .value(fourth_next),
        .result(second),
        .ready(second_ready)
    );

    serial_comb #(.WIDTH(WIDTH), .ORDER(4)) third_comb (
        .clk, .rst_n,
        .load(integrate && count == 6'd59),
        .value(fourth_next),
        .result(third),
        .ready(third_ready)
    );

    logic unused;
    assign unused = ^{rounded[SINE_BITS:REFERENCE_BITS], second_ready, third_ready};

endmodule
