`timescale 1ns / 1ps

// Expected raw bits and codes of an ideal converter, for the logic benches
package logic_reference;

    localparam real LsbV = 1.6 / 1024.0;

    // Ideal steps, the same values as the bench's parameter file
    function automatic real coarse_step(input int trial);
        real steps [1:6];

        steps[1] = 0.4;
        steps[2] = 0.2;
        steps[3] = 0.1;
        steps[4] = 0.05;
        steps[5] = 0.025;
        steps[6] = 0.025;
        return steps[trial];
    endfunction

    function automatic real backend_step(input int trial);
        real steps [1:6];

        steps[1] = 0.2;
        steps[2] = 0.1;
        steps[3] = 0.05;
        steps[4] = 0.025;
        steps[5] = 0.0125;
        steps[6] = 0.00625;
        return steps[trial];
    endfunction

    // Trials in the same order and arithmetic as the model, so that a level
    // half an LSB away from every threshold gives the same bits
    function automatic logic [11:0] ideal_raw(input real vin, input real gain, input logic forced,
                                              input logic [5:0] forced_bits);
        real        residue;
        real        amplified;
        logic [5:0] coarse_bits;
        logic [5:0] backend_bits;
        logic       decision;

        residue = vin;
        for (int trial = 1; trial <= 6; trial++) begin
            decision = forced ? forced_bits[6 - trial] : residue > 0.0;
            coarse_bits[6 - trial] = decision;
            residue = residue - (decision ? coarse_step(trial) : -coarse_step(trial));
        end

        amplified = gain * residue;
        for (int trial = 1; trial <= 6; trial++) begin
            decision = amplified > 0.0;
            backend_bits[6 - trial] = decision;
            amplified = amplified - (decision ? backend_step(trial) : -backend_step(trial));
        end
        return {coarse_bits, backend_bits};
    endfunction

    function automatic int coarse_value(input logic [5:0] bits);
        return 16 * bits[5] + 8 * bits[4] + 4 * bits[3] + 2 * bits[2] + bits[1] + bits[0];
    endfunction

    // D = 512 + 32 (R - 16) + (B - 32) 32/W, W = 24 + trim/64, nearest, clipped
    function automatic int code_of(input logic [11:0] raw, input int trim);
        real weight;
        real exact;
        int  rounded;

        weight = 24.0 + trim / 64.0;
        exact = 512.0 + 32.0 * (coarse_value(raw[11:6]) - 16) + (raw[5:0] - 32.0) * 32.0 / weight;
        rounded = int'($floor(exact + 0.5));
        if (rounded < 0) begin
            return 0;
        end
        if (rounded > 1023) begin
            return 1023;
        end
        return rounded;
    endfunction

    // Level in the middle of the ideal code's LSB
    function automatic real level_of_code(input int code);
        return (code - 512 + 0.5) * LsbV;
    endfunction

endpackage
