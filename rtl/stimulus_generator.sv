module stimulus_generator #(
    parameter int FREQUENCY_BITS = 24,
    parameter int RESONATOR_BITS = 40,
    parameter int SINE_BITS      = 24
) (
    input  logic                             clk,
    input  logic                             rst_n,
    input  logic                             run,
    input  logic [1:0]                       tone,
    input  logic signed [RESONATOR_BITS-1:0] start,
    output logic signed [SINE_BITS-1:0]      sine,
    output logic                             stim,
    output logic                             overload
);

    stimulus_resonator #(
        .FREQUENCY_BITS(FREQUENCY_BITS),
        .START_BITS(RESONATOR_BITS),
        .SINE_BITS(SINE_BITS)
    ) resonator (
        .clk, .rst_n, .run, .tone, .start, .sine
    );

    stimulus_modulator #(
        .SINE_BITS(SINE_BITS)
    ) modulator (
        .clk, .rst_n, .run, .sine, .stim, .overload
    );

endmodule
