// stimulus generator for ngspice's d_cosim: one input vector, one output vector,
// since Verilator reorders separate ports
module stimulus_cosim #(
    parameter [1:0]  TONE  = 2'd2,
    parameter [39:0] START = 40'd683365632
) (
    input  [1:0] controls,
    output [1:0] flags
);

    // d_cosim lists a vector from its highest bit: [clk rst_n] and [stim overload]
    stimulus_generator generator (
        .clk(controls[1]),
        .rst_n(controls[0]),
        .run(1'b1),
        .tone(TONE),
        .start(START),
        .sine(),
        .stim(flags[1]),
        .overload(flags[0])
    );

endmodule
