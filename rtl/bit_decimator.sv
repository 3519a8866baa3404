// The sinc3 output at 128 and the sinc4 residue comb at 64 share the first three
// integrators. The output comb runs on the low OUTPUT_BITS only: its result is bounded
// by 128^3, so modulo arithmetic gives the same value.
module bit_decimator #(
    parameter int WIDTH       = 26,
    parameter int OUTPUT_BITS = 23
) (
    input  logic                          clk,
    input  logic                          rst_n,
    input  logic                          integrate,
    input  logic                          level,
    input  logic [6:0]                    count,
    output logic signed [OUTPUT_BITS-1:0] sample,
    output logic                          sample_valid,
    output logic signed [WIDTH-1:0]       sum,
    output logic                          sum_ready
);

    logic signed [WIDTH-1:0] first, second, third, fourth;
    logic signed [WIDTH-1:0] first_next, second_next, third_next, fourth_next;

    always_comb begin
        first_next = first + (level ? WIDTH'(1) : -WIDTH'(1));
        second_next = second + first_next;
        third_next = third + second_next;
        fourth_next = fourth + third_next;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            first <= '0;
            second <= '0;
            third <= '0;
            fourth <= '0;
        end else if (integrate) begin
            first <= first_next;
            second <= second_next;
            third <= third_next;
            fourth <= fourth_next;
        end
    end

    serial_comb #(.WIDTH(OUTPUT_BITS), .ORDER(3)) output_comb (
        .clk, .rst_n,
        .load(integrate && count == 7'd127),
        .value(third_next[OUTPUT_BITS-1:0]),
        .result(sample),
        .ready(sample_valid)
    );

    serial_comb #(.WIDTH(WIDTH), .ORDER(4)) residue_comb (
        .clk, .rst_n,
        .load(integrate && count[5:0] == 6'd63),
        .value(fourth_next),
        .result(sum),
        .ready(sum_ready)
    );

endmodule
