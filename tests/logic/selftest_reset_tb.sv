module selftest_reset_tb;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic run = 1'b0;
    logic bitout = 1'b0;
    logic [1:0] tone = 2'd0;
    logic signed [39:0] start = 40'sd3417861835;
    logic signed [17:0] weight2 = 18'sd65479;
    logic signed [17:0] weight3 = 18'sd53;
    logic [39:0] threshold = 40'd1000000;
    logic stim, overload, sample_valid, pass, saturated, done;
    logic signed [22:0] sample;
    logic [39:0] power;
    int unknown;

    selftest dut (
        .clk, .rst_n, .run, .tone, .start, .weight2, .weight3, .threshold, .bitout,
        .stim, .overload, .sample, .sample_valid, .power, .pass, .saturated, .done
    );

    // every output bit, one at a time
    task automatic count_unknown(input string when);
        logic [108:0] outputs;
        int found;
        outputs = {stim, overload, sample, sample_valid, power, pass, saturated, done};
        found = 0;
        for (int i = 0; i < $bits(outputs); i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                found++;
        if (found != 0)
            $display("reset test: %0d output bits unknown %s", found, when);
        unknown += found;
    endtask

    always #5 clk = ~clk;

    initial begin
        unknown = 0;
        #2 rst_n = 1'b0;
        #1 count_unknown("in reset");
        #20 rst_n = 1'b1;
        #1 count_unknown("after reset");

        // the modulator's bit follows the stimulus, so the logic sees known data throughout
        @(negedge clk) run = 1'b1;
        repeat (300) begin
            @(negedge clk) bitout = stim;
        end
        count_unknown("300 cycles after run");
        for (int k = 0; k < 600000 && done !== 1'b1; k++)
            @(negedge clk) bitout = stim;
        if (done !== 1'b1) begin
            $display("reset test: done did not rise in 600000 cycles");
            $fatal(1);
        end
        count_unknown("when done");
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
