module selftest #(
    parameter int FREQUENCY_BITS = 24,
    parameter int RESONATOR_BITS = 40,
    parameter int SINE_BITS      = 24,
    parameter int WEIGHT_BITS    = 18,
    parameter int POWER_BITS     = 40,
    parameter int OUTPUT_BITS    = 23,
    parameter int WINDOW_SAMPLES = 4096,
    parameter int WARMUP_SAMPLES = 32
) (
    input  logic                             clk,
    input  logic                             rst_n,
    input  logic                             run,
    input  logic [1:0]                       tone,
    input  logic signed [RESONATOR_BITS-1:0] start,
    input  logic signed [WEIGHT_BITS-1:0]    weight2,
    input  logic signed [WEIGHT_BITS-1:0]    weight3,
    input  logic [POWER_BITS-1:0]            threshold,
    input  logic                             bitout,
    output logic                             stim,
    output logic                             overload,
    output logic signed [OUTPUT_BITS-1:0]    sample,
    output logic                             sample_valid,
    output logic [POWER_BITS-1:0]            power,
    output logic                             pass,
    output logic                             saturated,
    output logic                             done
);

    localparam int CHAIN_BITS = 26;
    localparam int REFERENCE_BITS = 42;

    logic signed [SINE_BITS-1:0] sine;
    logic captured, active, integrate, frame;
    logic [6:0] count;
    logic signed [CHAIN_BITS-1:0] bit_sum;
    logic signed [REFERENCE_BITS-1:0] second, third;

    stimulus_generator #(
        .FREQUENCY_BITS(FREQUENCY_BITS),
        .RESONATOR_BITS(RESONATOR_BITS),
        .SINE_BITS(SINE_BITS)
    ) generator (
        .clk, .rst_n, .run, .tone, .start, .sine, .stim, .overload
    );

    // the modulator's bit settles by mid-cycle
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            captured <= 1'b0;
        else
            captured <= bitout;
    end

    // inputs of cycle k are integrated at edge k + 1
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            active <= 1'b0;
            count <= '0;
        end else if (run) begin
            active <= 1'b1;
            if (active)
                count <= count + 1'b1;
        end
    end

    assign integrate = run && active;

    bit_decimator #(.WIDTH(CHAIN_BITS), .OUTPUT_BITS(OUTPUT_BITS)) bit_path (
        .clk, .rst_n, .integrate, .level(captured), .count,
        .sample, .sample_valid, .sum(bit_sum), .sum_ready(frame)
    );

    reference_decimator #(.SINE_BITS(SINE_BITS), .WIDTH(REFERENCE_BITS)) reference_path (
        .clk, .rst_n, .capture(run), .integrate, .sine, .count(count[5:0]), .second, .third
    );

    measurement #(
        .CHAIN_BITS(CHAIN_BITS), .REFERENCE_BITS(REFERENCE_BITS), .WEIGHT_BITS(WEIGHT_BITS),
        .POWER_BITS(POWER_BITS), .WINDOW_SAMPLES(WINDOW_SAMPLES), .WARMUP_SAMPLES(WARMUP_SAMPLES)
    ) measure (
        .clk, .rst_n, .frame, .bit_sum, .second, .third, .weight2, .weight3,
        .power, .saturated, .done
    );

    assign pass = done && power <= threshold;

endmodule
