`timescale 1ns / 1ps

// Prints the logic bench's reference for the unit tests
module logic_reference_tb;
    import logic_reference::*;

    logic [11:0] pairs [$];
    int          trims [$];

    initial begin
        pairs = '{12'b100000_100000, 12'b100000_111111, 12'b100000_000000, 12'b111111_111111,
                  12'b000000_000000, 12'b000011_100000, 12'b010000_100000, 12'b100000_000000,
                  12'b100000_111111, 12'b100000_000000, 12'b100000_111111, 12'b011111_110000};
        trims = '{512, 512, 512, 512, 512, 512, 512, 384, 384, 0, 1023, 640};
        foreach (pairs[index]) begin
            $display("code %b %0d %0d", pairs[index], trims[index], code_of(pairs[index], trims[index]));
        end

        for (int code = -40; code < 1064; code++) begin
            $display("ideal %0d %0d", code, code_of(ideal_raw(level_of_code(code), 8.0, 1'b0, 6'd0), 512));
        end

        // the weight trim's pair at +25 mV, at the gain that each trim matches
        trims = '{0, 384, 512, 640, 1023};
        foreach (trims[index]) begin
            real gain;

            gain = (24.0 + trims[index] / 64.0) / 4.0;
            $display("forced %0d %0d %0d", trims[index],
                     ideal_raw(level_of_code(528), gain, 1'b1, 6'b100000) & 12'h3f,
                     ideal_raw(level_of_code(528), gain, 1'b1, 6'b100001) & 12'h3f);
        end
        $finish(0);
    end

endmodule
