`timescale 1ns / 1ps

// Divider of the output logic over every trim word, reset released after a falling edge
module divider_tb;

    logic       clk = 1'b1;
    logic       rst_sync_n = 1'b1;
    logic [9:0] trim = '0;
    logic [9:0] code;
    logic       valid;
    logic [11:0] raw;
    int         errors = 0;

    output_logic dut (
        .clk       (clk),
        .rst_sync_n(rst_sync_n),
        .done      (1'b0),
        .parity    (1'b0),
        .r         (6'd0),
        .b         (6'd0),
        .test_mode (1'b0),
        .trim      (trim),
        .code      (code),
        .valid     (valid),
        .raw       (raw)
    );

    task automatic half_period();
        #25 clk = ~clk;
    endtask

    task automatic expect_scale(input int word, input bit ready);
        int want;
        want = 4194304 / (1536 + word);
        if (dut.scale_ready !== ready || (ready && dut.scale !== 12'(want))) begin
            errors++;
            $display("trim %0d: scale %0d ready %b, expected %0d ready %b",
                     word, dut.scale, dut.scale_ready, want, ready);
        end
    endtask

    initial begin
        // The release follows a falling edge as it does from clock_gen. Only
        // the two rising edges before the first read may be used.
        for (int word = 0; word < 1024; word++) begin
            trim = 10'(word);
            rst_sync_n = 1'b0;
            #1 clk = 1'b0;
            #0.3 rst_sync_n = 1'b1;
            #24.7 clk = 1'b1;
            #1 expect_scale(word, 1'b0);
            #24 clk = 1'b0;
            half_period();
            #1 expect_scale(word, 1'b1);
            #24 clk = 1'b0;
            half_period();
        end

        // A trim change restarts the division and takes two more rising edges
        #1 trim = 10'd100;
        #24 clk = 1'b0;
        half_period();
        #1 expect_scale(100, 1'b0);
        #24 half_period();
        half_period();
        #1 expect_scale(100, 1'b0);
        #24 half_period();
        half_period();
        #1 expect_scale(100, 1'b1);

        $display("divider_failures = %0d", errors);
        $finish;
    end

endmodule
