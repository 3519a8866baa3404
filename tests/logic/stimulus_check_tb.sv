module stimulus_check_tb;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic [1:0] tone;
    logic signed [39:0] start;
    logic signed [23:0] sine;
    logic stim, overload;
    int cycles, out;
    string path;

    stimulus_generator dut (
        .clk, .rst_n, .run(1'b1), .tone, .start, .sine, .stim, .overload
    );

    initial begin
        if (!$value$plusargs("tone=%d", tone) || !$value$plusargs("start=%d", start)
            || !$value$plusargs("cycles=%d", cycles) || !$value$plusargs("out=%s", path)) begin
            $display("usage: +tone=N +start=N +cycles=N +out=FILE");
            $fatal(1);
        end
        out = $fopen(path, "w");
        #1 rst_n = 1'b0;
        #4 rst_n = 1'b1;
        repeat (cycles) begin
            #5 clk = 1'b1;
            #1 $fwrite(out, "%0d %0d %0d\n", stim, sine, overload);
            #4 clk = 1'b0;
        end
        $fclose(out);
        $finish;
    end

endmodule
