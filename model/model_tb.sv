`timescale 1ns / 1ps

// Model bench: converts one sample a period from a list, with rst_n released
// at the bench's time, and writes each code as read 2 ns after the second
// rising clk edge after its sampling edge.
module model_tb;

    localparam real PeriodNs = 50.0;
    localparam real FirstFallNs = 5.0;

    logic        clk;
    logic        rst_n;
    real         vin;
    logic        test_mode;
    logic [5:0]  force_code;
    logic [9:0]  trim;
    logic [9:0]  code;
    logic        valid;
    logic [11:0] raw;

    ardent_model dut (.*);

    real    levels [$];
    logic   modes [$];
    int     forced [$];
    real    release_ns;
    int     trim_word;
    string  inputs_path;
    string  outputs_path;

    initial begin
        clk = 1'b1;
        forever begin
            #(FirstFallNs);
            clk = 1'b0;
            #(PeriodNs / 2);
            clk = 1'b1;
            #(PeriodNs / 2 - FirstFallNs);
        end
    end

    initial begin
        string line;
        real   level;
        int    mode;
        int    force_value;
        int    file;
        int    out;
        int    samples;
        int    edge_count;

        if (!$value$plusargs("inputs=%s", inputs_path) || !$value$plusargs("outputs=%s", outputs_path)
                || !$value$plusargs("trim=%d", trim_word)) begin
            $fatal(1, "model_tb: needs +inputs=FILE +outputs=FILE +trim=N");
        end
        if (!$value$plusargs("release=%f", release_ns)) begin
            release_ns = 2.0;
        end

        file = $fopen(inputs_path, "r");
        if (file == 0) begin
            $fatal(1, "model_tb: cannot open %s", inputs_path);
        end
        while ($fgets(line, file) > 0) begin
            if (line.len() < 2 || line[0] == "#") begin
                continue;
            end
            if ($sscanf(line, "%f %d %d", level, mode, force_value) != 3) begin
                $fatal(1, "model_tb: unparsed line in %s: %s", inputs_path, line);
            end
            levels.push_back(level);
            modes.push_back(mode != 0);
            forced.push_back(force_value);
        end
        $fclose(file);
        samples = levels.size();
        if (samples == 0) begin
            $fatal(1, "model_tb: no samples in %s", inputs_path);
        end

        trim = trim_word[9:0];
        vin = levels[0];
        test_mode = modes[0];
        force_code = 6'(forced[0]);
        rst_n = 1'b1;
        #0.5;
        rst_n = 1'b0;
        #(release_ns - 0.5);
        rst_n = 1'b1;

        // sample k is taken on the k-th rising edge with the synchroniser released
        out = $fopen(outputs_path, "w");
        edge_count = 0;
        while (edge_count < samples + 2) begin
            @(posedge clk);
            if (!dut.rst_sync_n) begin
                continue;
            end
            if (edge_count >= 2) begin
                #2.0;
                $fdisplay(out, "%0d %0d %0d %0d", edge_count - 2, code, valid, raw);
            end
            edge_count++;
            if (edge_count < samples) begin
                #(PeriodNs / 2);
                vin = levels[edge_count];
                test_mode = modes[edge_count];
                force_code = 6'(forced[edge_count]);
            end
        end
        $fclose(out);
        $finish;
    end

endmodule
