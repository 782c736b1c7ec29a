`timescale 1ns / 1ps

// Reset test: unknown output bits of the model's logic from power-up on
module logic_reset_tb;

    localparam real PeriodNs = 50.0;
    localparam real ReleaseNs = 237.3;

    // rst_n is low from time 0 with no falling edge, so only the synchroniser's
    // clocked path can reset it, on the first falling clk edge at 50 ns. Every
    // flop of the logic starts at X.
    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    real         vin = 0.3;
    logic [5:0]  force_code = 6'b100001;
    logic [9:0]  trim = 10'd512;
    logic [9:0]  code [2];
    logic        valid [2];
    logic [11:0] raw [2];

    // one instance converts, the other is in test mode
    ardent_model normal (
        .clk        (clk),
        .rst_n      (rst_n),
        .vin        (vin),
        .test_mode  (1'b0),
        .force_code (force_code),
        .trim       (trim),
        .code       (code[0]),
        .valid      (valid[0]),
        .raw        (raw[0])
    );

    ardent_model tested (
        .clk        (clk),
        .rst_n      (rst_n),
        .vin        (vin),
        .test_mode  (1'b1),
        .force_code (force_code),
        .trim       (trim),
        .code       (code[1]),
        .valid      (valid[1]),
        .raw        (raw[1])
    );

    initial begin
        forever #(PeriodNs / 2) clk = ~clk;
    end

    int unknowns = 0;
    int checks = 0;

    task automatic check_outputs();
        logic [22:0] bits;

        for (int instance_index = 0; instance_index < 2; instance_index++) begin
            bits = {code[instance_index], valid[instance_index], raw[instance_index]};
            checks++;
            for (int bit_index = 0; bit_index < 23; bit_index++) begin
                if (bits[bit_index] !== 1'b0 && bits[bit_index] !== 1'b1) begin
                    unknowns++;
                end
            end
            if ($isunknown(bits)) begin
                $display("UNKNOWN at %0.3f ns, instance %0d: code %b valid %b raw %b", $realtime,
                         instance_index, code[instance_index], valid[instance_index], raw[instance_index]);
            end
        end
    endtask

    initial begin
        // in reset, from one period on
        for (real at_ns = 60.0; at_ns < ReleaseNs; at_ns += 25.0) begin
            #(at_ns - $realtime);
            check_outputs();
        end

        #(ReleaseNs - $realtime);
        rst_n = 1'b1;

        // after release, twice a period for ten periods, through the first codes
        for (int step = 0; step < 20; step++) begin
            #(PeriodNs / 2);
            vin = -vin + 0.01;
            check_outputs();
        end

        $display("reset_checks = %0d", checks);
        $display("reset_unknowns = %0d", unknowns);
        $finish(0);
    end

endmodule
