`timescale 1ns / 1ps

// Behavioural model of the converter in real numbers. Each sampling edge takes
// the input with its kT/C and amplifier noise, runs the six coarse trials on the
// measured array steps against a comparator with offset and noise, amplifies the
// residue by the measured polynomial, and runs the six backend trials the same
// way. The sequencer delays place coarse done, handover, amplifier done and
// backend done in time, and the raw bits go to the same output_logic that the
// converter uses, so code, valid and the two-period delay come from the RTL.
module ardent_model (
    input  logic        clk,
    input  logic        rst_n,
    input  real         vin,
    input  logic        test_mode,
    input  logic [5:0]  force_code,
    input  logic [9:0]  trim,
    output logic [9:0]  code,
    output logic        valid,
    output logic [11:0] raw
);

    // Block parameters
    //
    // Voltages are differential. The coarse steps are the top-plate moves of
    // trials 1 to 6, the backend steps those of backend trials 1 to 6, and the
    // amplifier maps a coarse residue x to gain (x - offset) + c2 (x - offset)^2
    // + c3 (x - offset)^3 on the backend plates. The input path adds
    // input_gain_error v + input_c2 v^2 to the held input v, which is what the
    // top-plate load that does not scale with the array leaves near full scale.
    real coarse_step_v [1:6];
    real backend_step_v [1:6];
    real amp_gain;
    real amp_offset_v;
    real amp_c2;
    real amp_c3;
    real coarse_offset_v;
    real coarse_noise_v;
    real backend_offset_v;
    real backend_noise_v;
    real input_noise_v;
    real coarse_ns;
    real amp_ns;
    real backend_ns;
    real handover_wait_ns;
    real input_gain_error;
    real input_c2;

    integer seed;

    // Parameter file
    localparam int ParameterCount = 27;
    string Names [ParameterCount];

    initial begin
        string path;
        string line;
        string name;
        real   value;
        real   values [ParameterCount];
        int    given [ParameterCount];
        int    file;
        int    index;

        if (!$value$plusargs("params=%s", path)) begin
            $fatal(1, "ardent_model: no +params=FILE");
        end
        if (!$value$plusargs("seed=%d", seed)) begin
            $fatal(1, "ardent_model: no +seed=N");
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $fatal(1, "ardent_model: cannot open %s", path);
        end

        // every name exactly once, and nothing else
        Names[0] = "coarse_step_1_v";
        Names[1] = "coarse_step_2_v";
        Names[2] = "coarse_step_3_v";
        Names[3] = "coarse_step_4_v";
        Names[4] = "coarse_step_5_v";
        Names[5] = "coarse_step_6_v";
        Names[6] = "backend_step_1_v";
        Names[7] = "backend_step_2_v";
        Names[8] = "backend_step_3_v";
        Names[9] = "backend_step_4_v";
        Names[10] = "backend_step_5_v";
        Names[11] = "backend_step_6_v";
        Names[12] = "amp_gain";
        Names[13] = "amp_offset_v";
        Names[14] = "amp_c2";
        Names[15] = "amp_c3";
        Names[16] = "coarse_offset_v";
        Names[17] = "coarse_noise_v";
        Names[18] = "backend_offset_v";
        Names[19] = "backend_noise_v";
        Names[20] = "input_noise_v";
        Names[21] = "coarse_ns";
        Names[22] = "amp_ns";
        Names[23] = "backend_ns";
        Names[24] = "handover_wait_ns";
        Names[25] = "input_gain_error";
        Names[26] = "input_c2";

        for (int at = 0; at < ParameterCount; at++) begin
            given[at] = 0;
        end
        while ($fgets(line, file) > 0) begin
            if (line.len() < 2 || line[0] == "#") begin
                continue;
            end
            if ($sscanf(line, "%s = %f", name, value) != 2) begin
                $fatal(1, "ardent_model: unparsed line in %s: %s", path, line);
            end
            index = -1;
            for (int at = 0; at < ParameterCount; at++) begin
                if (Names[at] == name) begin
                    index = at;
                end
            end
            if (index < 0) begin
                $fatal(1, "ardent_model: unknown parameter %s", name);
            end
            if (given[index] != 0) begin
                $fatal(1, "ardent_model: %s given twice", name);
            end
            given[index] = 1;
            values[index] = value;
        end
        $fclose(file);
        for (int at = 0; at < ParameterCount; at++) begin
            if (given[at] == 0) begin
                $fatal(1, "ardent_model: %s missing from %s", Names[at], path);
            end
        end

        for (int trial = 1; trial <= 6; trial++) begin
            coarse_step_v[trial] = values[trial - 1];
            backend_step_v[trial] = values[trial + 5];
        end
        amp_gain         = values[12];
        amp_offset_v     = values[13];
        amp_c2           = values[14];
        amp_c3           = values[15];
        coarse_offset_v  = values[16];
        coarse_noise_v   = values[17];
        backend_offset_v = values[18];
        backend_noise_v  = values[19];
        input_noise_v    = values[20];
        coarse_ns        = values[21];
        amp_ns           = values[22];
        backend_ns       = values[23];
        handover_wait_ns = values[24];
        input_gain_error = values[25];
        input_c2         = values[26];
    end

    // Fixed-seed Gaussian draw
    function automatic real gaussian(input real sigma);
        return sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    // Reset synchroniser and sample parity
    //
    // Two flops on the falling edge release the reset. The parity is set to 1 in
    // reset and toggled by every sampling edge, and a sample carries the toggled
    // value, so the first one after reset has parity 0, as in clock_gen.
    logic rst_meta_n;
    logic rst_sync_n;
    logic parity_now;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rst_meta_n <= 1'b0;
            rst_sync_n <= 1'b0;
        end else begin
            rst_meta_n <= 1'b1;
            rst_sync_n <= rst_meta_n;
        end
    end

    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            parity_now <= 1'b1;
        end else begin
            parity_now <= ~parity_now;
        end
    end

    // Raw bits and strobe into the output logic
    logic       done;
    logic       parity;
    logic [5:0] r;
    logic [5:0] b;

    initial begin
        done = 1'b0;
        parity = 1'b0;
        r = '0;
        b = '0;
    end

    // Times of the last conversion, read by the bench
    real last_sample_ns;
    real last_backend_done_ns;
    real last_latency_ns;
    real last_residue_v;
    real last_amplified_v;
    real previous_done_ns;

    initial begin
        previous_done_ns = -1.0e9;
        last_backend_done_ns = -1.0e9;
    end

    always @(negedge rst_sync_n) begin
        previous_done_ns = -1.0e9;
    end

    // One conversion
    task automatic convert(input real sample_ns, input real held, input logic sample_parity,
                           input logic forced, input logic [5:0] forced_bits);
        real        residue;
        real        amplified;
        real        x;
        real        handover_ns;
        real        amp_done_ns;
        real        done_ns;
        logic [5:0] coarse_bits;
        logic [5:0] backend_bits;

        // coarse trials, MSB first
        residue = held;
        for (int trial = 1; trial <= 6; trial++) begin
            logic decision;

            if (forced) begin
                decision = forced_bits[6 - trial];
            end else begin
                decision = residue + gaussian(coarse_noise_v) > coarse_offset_v;
            end
            coarse_bits[6 - trial] = decision;
            residue = residue - (decision ? coarse_step_v[trial] : -coarse_step_v[trial]);
        end

        // residue amplifier
        x = residue - amp_offset_v;
        amplified = amp_gain * x + amp_c2 * x * x + amp_c3 * x * x * x;

        // backend trials
        for (int trial = 1; trial <= 6; trial++) begin
            logic decision;

            decision = amplified + gaussian(backend_noise_v) > backend_offset_v;
            backend_bits[6 - trial] = decision;
            amplified = amplified - (decision ? backend_step_v[trial] : -backend_step_v[trial]);
        end

        // sequencer timing with the handover interlock
        handover_ns = sample_ns + coarse_ns;
        if (handover_ns < previous_done_ns + handover_wait_ns) begin
            handover_ns = previous_done_ns + handover_wait_ns;
        end
        amp_done_ns = handover_ns + amp_ns;
        done_ns = amp_done_ns + backend_ns;
        previous_done_ns = done_ns;

        #(done_ns - $realtime);
        last_sample_ns = sample_ns;
        last_backend_done_ns = done_ns;
        last_latency_ns = done_ns - sample_ns;
        last_residue_v = residue;
        last_amplified_v = amp_gain * x + amp_c2 * x * x + amp_c3 * x * x * x;
        r = coarse_bits;
        b = backend_bits;
        parity = sample_parity;
        #0.5;
        done = 1'b1;
        #2.0;
        done = 1'b0;
    endtask

    always @(posedge clk) begin
        if (rst_sync_n) begin
            real held;

            held = vin + input_gain_error * vin + input_c2 * vin * vin + gaussian(input_noise_v);
            fork
                convert($realtime, held, ~parity_now, test_mode, force_code);
            join_none
        end
    end

    output_logic logic_core (
        .clk        (clk),
        .rst_sync_n (rst_sync_n),
        .done       (done),
        .parity     (parity),
        .r          (r),
        .b          (b),
        .test_mode  (test_mode),
        .trim       (trim),
        .code       (code),
        .valid      (valid),
        .raw        (raw)
    );

endmodule
