// One subtractor for every stage: the stage inputs rotate through the delay line, so after
// ORDER steps result holds the comb output and the line holds the new stage inputs.
module serial_comb #(
    parameter int WIDTH = 26,
    parameter int ORDER = 4
) (
    input  logic                    clk,
    input  logic                    rst_n,
    input  logic                    load,
    input  logic signed [WIDTH-1:0] value,
    output logic signed [WIDTH-1:0] result,
    output logic                    ready
);

    localparam int COUNT_BITS = $clog2(ORDER + 1);

    logic signed [WIDTH-1:0] delay [ORDER];
    logic [COUNT_BITS-1:0] steps;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            result <= '0;
            steps <= '0;
            ready <= 1'b0;
            for (int i = 0; i < ORDER; i++)
                delay[i] <= '0;
        end else begin
            ready <= 1'b0;
            if (load) begin
                result <= value;
                steps <= COUNT_BITS'(ORDER);
            end else if (steps != 0) begin
                result <= result - delay[0];
                for (int i = 0; i < ORDER - 1; i++)
                    delay[i] <= delay[i + 1];
                delay[ORDER - 1] <= result;
                steps <= steps - 1'b1;
                ready <= steps == 1;
            end
        end
    end

endmodule
