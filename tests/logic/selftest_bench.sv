module selftest_bench;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic run = 1'b0;
    logic bitout = 1'b0;
    logic [1:0] tone;
    logic signed [39:0] start;
    logic signed [17:0] weight2, weight3;
    logic [39:0] threshold;
    logic stim, overload, sample_valid, pass, saturated, done;
    logic signed [22:0] sample;
    logic [39:0] power;

    longint cycles, samples, expected_power, expected_pass, expected_saturated;
    longint value, stim_value, overload_value;
    byte bits [];
    byte stims [];
    byte overloads [];
    longint expected [];
    int checks, failed, seen, handle, count;
    longint done_cycle = -1;
    string folder;

    selftest dut (
        .clk, .rst_n, .run, .tone, .start, .weight2, .weight3, .threshold, .bitout,
        .stim, .overload, .sample, .sample_valid, .power, .pass, .saturated, .done
    );

    function automatic int open_file(input string name);
        int file;
        file = $fopen({folder, "/", name}, "r");
        if (file == 0) begin
            $display("logic bench: cannot open %s/%s", folder, name);
            $fatal(1);
        end
        return file;
    endfunction

    task automatic check(input string what, input longint got, input longint want);
        checks++;
        if (got != want) begin
            failed++;
            if (failed <= 20)
                $display("logic bench: %s is %0d, model %0d", what, got, want);
        end
    endtask

    initial begin
        if (!$value$plusargs("record=%s", folder)) begin
            $display("logic bench: usage +record=FOLDER");
            $fatal(1);
        end

        // settings, the cycle record and the sinc3 samples of the model
        handle = open_file("settings.txt");
        count = $fscanf(handle, "%d %d %d %d %d %d %d %d %d %d", value, start, weight2, weight3,
                        threshold, cycles, samples, expected_power, expected_pass, expected_saturated);
        if (count != 10 || cycles <= 0 || samples <= 0) begin
            $display("logic bench: %s/settings.txt is garbled", folder);
            $fatal(1);
        end
        tone = value[1:0];
        $fclose(handle);

        bits = new[cycles];
        stims = new[cycles];
        overloads = new[cycles];
        handle = open_file("cycles.txt");
        for (longint k = 0; k < cycles; k++) begin
            count = $fscanf(handle, "%d %d %d", value, stim_value, overload_value);
            if (count != 3 || value < 0 || value > 1 || stim_value < 0 || stim_value > 1
                || overload_value < 0 || overload_value > 1) begin
                $display("logic bench: %s/cycles.txt is garbled at line %0d", folder, k + 1);
                $fatal(1);
            end
            bits[k] = byte'(value);
            stims[k] = byte'(stim_value);
            overloads[k] = byte'(overload_value);
        end
        $fclose(handle);

        expected = new[samples];
        handle = open_file("samples.txt");
        for (longint m = 0; m < samples; m++) begin
            count = $fscanf(handle, "%d", expected[m]);
            if (count != 1) begin
                $display("logic bench: %s/samples.txt is garbled at line %0d", folder, m + 1);
                $fatal(1);
            end
        end
        $fclose(handle);

        // reset, then cycle 0 at the first rising edge with run high
        #1 rst_n = 1'b0;
        #1 rst_n = 1'b1;
        #1 run = 1'b1;
        #2;
        for (longint k = 0; k < cycles; k++) begin
            clk = 1'b1;
            #1;
            check($sformatf("stim of cycle %0d", k), longint'(stim), longint'(stims[k]));
            check($sformatf("overload of cycle %0d", k), longint'(overload), longint'(overloads[k]));
            if (sample_valid) begin
                if (seen < samples)
                    check($sformatf("sample %0d", seen), longint'(sample), expected[seen]);
                seen++;
            end
            if (done && done_cycle < 0)
                done_cycle = k;
            bitout = bits[k][0];
            #4 clk = 1'b0;
            #5;
        end

        check("sinc3 sample count", longint'(seen), samples);
        check("done", longint'(done), 1);
        check("power", longint'(power), expected_power);
        check("pass", longint'(pass), expected_pass);
        check("saturated", longint'(saturated), expected_saturated);
        $display("logic bench: done from cycle %0d", done_cycle);
        $display("logic bench: %0d checks, %0d failed", checks, failed);
        $finish;
    end

endmodule
