`timescale 1ns / 1ps

// Testbench of the output logic inside the behavioural model, with its own checks
module logic_tb;
    import logic_reference::*;

    localparam real PeriodNs = 50.0;
    localparam real FirstRiseNs = 25.0;
    localparam real CheckNs = 1.0;
    localparam int  ResetPeriods = 4;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    real         vin = 0.0;
    logic        test_mode = 1'b0;
    logic [5:0]  force_code = '0;
    logic [9:0]  trim = 10'd512;
    logic [9:0]  code;
    logic        valid;
    logic [11:0] raw;

    ardent_model dut (.*);

    initial begin
        forever #(PeriodNs / 2) clk = ~clk;
    end

    int failures = 0;
    int checks = 0;

    // Case settings
    string      case_name;
    real        levels [$];
    logic       modes [$];
    logic [5:0] forces [$];
    int         dropped [$];
    real        release_phase_ns;
    real        short_reset_ns;
    real        coarse_ns;
    real        amp_ns;
    real        backend_ns;
    real        gain;
    int         start_trim;
    int         trim_sample;
    real        trim_offset_ns;
    int         new_trim;

    task automatic defaults();
        levels.delete();
        modes.delete();
        forces.delete();
        dropped.delete();
        release_phase_ns = 12.5;
        short_reset_ns = 0.0;
        coarse_ns = 12.0;
        amp_ns = 10.0;
        backend_ns = 10.0;
        gain = 8.0;
        start_trim = 512;
        trim_sample = -1;
        trim_offset_ns = 0.0;
        new_trim = 512;
    endtask

    task automatic add(input real level, input logic mode = 1'b0, input logic [5:0] forced = '0);
        levels.push_back(level);
        modes.push_back(mode);
        forces.push_back(forced);
    endtask

    // Codes spread over the range, each differing from its neighbours
    task automatic add_codes(input int count, input int first = 97);
        for (int index = 0; index < count; index++) begin
            add(level_of_code((first + 389 * index) % 1024));
        end
    endtask

    task automatic fail(input string what);
        failures++;
        $display("FAIL %s at %0.3f ns: %s", case_name, $realtime, what);
    endtask

    // Latency of every done in the case, from the model's own record
    real latency_least;
    real latency_most;

    always @(posedge dut.done) begin
        if (dut.last_latency_ns < latency_least) begin
            latency_least = dut.last_latency_ns;
        end
        if (dut.last_latency_ns > latency_most) begin
            latency_most = dut.last_latency_ns;
        end
    end

    // Suppress the done of the sample taken at taken_ns
    task automatic drop_done(input real taken_ns);
        wait (dut.last_sample_ns == taken_ns);
        force dut.done = 1'b0;
        #3.0;
        release dut.done;
    endtask

    real trim_changed_ns;
    real sample_ns [$];

    task automatic change_trim(input real delay_ns, input int word);
        #(delay_ns);
        trim = 10'(word);
        trim_changed_ns = $realtime;
    endtask

    // One read edge: the sample taken two periods before, if any
    task automatic check_read(input real edge_ns, input logic mode_now);
        int   sample;
        int   old_code;
        int   new_code;
        int   want_code;
        logic want_valid;
        logic [11:0] want_raw;
        logic loose;
        logic old_allowed;

        checks++;
        sample = -1;
        for (int index = 0; index < sample_ns.size(); index++) begin
            if (edge_ns - sample_ns[index] > 2 * PeriodNs - 0.01 && edge_ns - sample_ns[index] < 2 * PeriodNs + 0.01) begin
                sample = index;
            end
        end

        if (!mode_now && raw !== 12'd0) begin
            fail($sformatf("raw %0d outside test mode", raw));
        end

        if (sample < 0) begin
            if (valid !== 1'b0) begin
                fail($sformatf("valid %b with no sample two periods back (code %0d)", valid, code));
            end
            return;
        end

        want_raw = ideal_raw(levels[sample], gain, modes[sample], forces[sample]);
        old_code = code_of(want_raw, start_trim);
        new_code = code_of(want_raw, trim_changed_ns >= 0.0 ? new_trim : start_trim);
        want_code = old_code;
        want_valid = 1'b1;
        loose = 1'b0;
        old_allowed = 1'b0;

        // After a trim change the divider needs the edge that sees the change and
        // two more, so reads up to that edge may be low, and a read before the
        // restart may still carry the old weight. A change at an edge may be seen
        // there or one edge later.
        if (trim_changed_ns >= 0.0 && edge_ns >= trim_changed_ns - 0.0001) begin
            real first_edge_ns;
            logic on_edge;
            int   edges_since;
            int   gap;

            first_edge_ns = FirstRiseNs + PeriodNs * $ceil((trim_changed_ns - FirstRiseNs) / PeriodNs - 1.0e-6);
            on_edge = first_edge_ns - trim_changed_ns < 0.0001;
            edges_since = int'((edge_ns - first_edge_ns) / PeriodNs) + 1;
            gap = on_edge ? 4 : 3;
            want_code = new_code;
            loose = edges_since <= gap;
            old_allowed = edges_since <= gap - 2;
        end

        foreach (dropped[index]) begin
            if (dropped[index] == sample) begin
                want_valid = 1'b0;
            end
        end

        if (!want_valid) begin
            if (valid !== 1'b0) begin
                fail($sformatf("sample %0d lost its done but valid %b with code %0d", sample, valid, code));
            end
            return;
        end

        if (loose) begin
            if (valid === 1'b0) begin
                return;
            end
            if (valid === 1'b1 && (code === 10'(new_code) || (old_allowed && code === 10'(old_code)))) begin
                if (mode_now && raw !== want_raw) begin
                    fail($sformatf("sample %0d raw %h, expected %h", sample, raw, want_raw));
                end
                return;
            end
            fail($sformatf("sample %0d during the division: code %0d valid %b, expected low or code %0d%s",
                           sample, code, valid, new_code,
                           old_allowed ? $sformatf(" or %0d", old_code) : ""));
            return;
        end

        if (valid !== 1'b1 || code !== 10'(want_code)) begin
            fail($sformatf("sample %0d (%0.6f V, R bits %b, B %0d): code %0d valid %b, expected code %0d valid 1",
                           sample, levels[sample], want_raw[11:6], want_raw[5:0], code, valid, want_code));
        end
        if (mode_now && raw !== want_raw) begin
            fail($sformatf("sample %0d raw %h, expected %h", sample, raw, want_raw));
        end
    endtask

    // Reset, release at release_phase_ns after a falling edge, convert every level
    // and check every read edge until the last sample is read
    task automatic run_case(input string name);
        real  fall_ns;
        real  release_ns;
        real  edge_ns;
        real  latency_ns;
        logic mode_now;
        int   taken;
        int   edges;

        case_name = name;
        rst_n = 1'b0;
        dut.coarse_ns = coarse_ns;
        dut.amp_ns = amp_ns;
        dut.backend_ns = backend_ns;
        dut.amp_gain = gain;
        trim = 10'(start_trim);
        trim_changed_ns = -1.0;
        sample_ns.delete();
        vin = levels[0];
        test_mode = modes[0];
        force_code = forces[0];

        // A short reset lets conversions started before it finish after the release
        if (short_reset_ns > 0.0) begin
            #(short_reset_ns);
            fall_ns = PeriodNs * $floor($realtime / PeriodNs);
        end else begin
            repeat (ResetPeriods) @(negedge clk);
            fall_ns = $realtime;
            if (release_phase_ns > 0.0) begin
                #(release_phase_ns);
            end
        end
        rst_n = 1'b1;
        release_ns = $realtime;
        latency_least = 1.0e9;
        latency_most = -1.0e9;

        taken = 0;
        edges = 0;
        while (1) begin
            @(posedge clk);
            edge_ns = $realtime;
            mode_now = test_mode;
            edges++;

            if (dut.rst_sync_n === 1'b1 && taken < levels.size()) begin
                // the datasheet's first sampling edge: the rising edge after the
                // second falling edge after release, or one period earlier for a
                // release right at a falling edge
                if (taken == 0 && !(edge_ns == fall_ns + 2 * PeriodNs + PeriodNs / 2
                                    || (release_ns == fall_ns && edge_ns == fall_ns + 1.5 * PeriodNs))) begin
                    fail($sformatf("first sampling edge %0.3f ns after release at %0.3f ns", edge_ns, release_ns));
                end
                foreach (dropped[index]) begin
                    if (dropped[index] == taken) begin
                        fork
                            drop_done(edge_ns);
                        join_none
                    end
                end
                if (taken == trim_sample) begin
                    fork
                        change_trim(trim_offset_ns, new_trim);
                    join_none
                end
                sample_ns.push_back(edge_ns);
                taken++;
            end

            #(CheckNs);
            check_read(edge_ns, mode_now);
            if (taken == levels.size() && edge_ns - sample_ns[taken - 1] > 2 * PeriodNs - 0.01) begin
                break;
            end
            if (edges > levels.size() + 8) begin
                fail($sformatf("only %0d of %0d samples taken", taken, levels.size()));
                break;
            end

            // next sample's inputs, half a period before its edge
            if (taken > 0 && taken < levels.size()) begin
                #(PeriodNs / 2);
                vin = levels[taken];
                test_mode = modes[taken];
                force_code = forces[taken];
            end
        end

        latency_ns = coarse_ns + amp_ns + backend_ns;
        if (latency_least < latency_ns - 0.001 || latency_most > latency_ns + 0.001) begin
            fail($sformatf("model latency %0.3f to %0.3f ns, set %0.3f ns", latency_least, latency_most, latency_ns));
        end
        $display("case %s: %0d samples, latency %0.1f ns, gain %0.2f, trim %0d",
                 name, levels.size(), latency_ns, gain, start_trim);
    endtask

    initial begin
        real phases [$];
        real coarse_delays [$];
        real amp_delays [$];
        real backend_delays [$];
        real offsets [$];

        // Reset released at every phase of clk: right at a falling edge, just
        // after it, across the low half, at the rising edge and across the high half
        phases = '{0.0, 0.001, 0.1, 6.25, 12.5, 24.9, 25.0, 25.1, 31.25, 37.5, 43.75, 49.9};
        foreach (phases[index]) begin
            defaults();
            release_phase_ns = phases[index];
            add_codes(8, 11 + 131 * index);
            run_case($sformatf("reset_phase_%0.3f", phases[index]));
        end

        // Latency from the shortest to 90 ns, backend and amplifier inside one period
        coarse_delays = '{1.0, 6.0, 12.0, 20.0, 30.0, 35.0, 50.0};
        amp_delays = '{1.0, 6.0, 10.0, 15.0, 15.0, 20.0, 20.0};
        backend_delays = '{1.0, 6.0, 10.0, 15.0, 15.0, 20.0, 20.0};
        foreach (coarse_delays[index]) begin
            defaults();
            coarse_ns = coarse_delays[index];
            amp_ns = amp_delays[index];
            backend_ns = backend_delays[index];
            add_codes(10, 500 + 7 * index);
            run_case($sformatf("latency_%0.0f", coarse_ns + amp_ns + backend_ns));
        end

        // Missing done: one sample, the first after reset, two in a row, and at
        // the shortest and longest latency
        defaults();
        add_codes(10);
        dropped = '{3};
        run_case("missing_done");

        defaults();
        add_codes(6);
        dropped = '{0};
        run_case("missing_done_first");

        defaults();
        add_codes(10);
        dropped = '{4, 5};
        run_case("missing_done_twice");

        defaults();
        coarse_ns = 1.0;
        amp_ns = 1.0;
        backend_ns = 1.0;
        add_codes(8);
        dropped = '{2};
        run_case("missing_done_latency_3");

        defaults();
        coarse_ns = 50.0;
        amp_ns = 20.0;
        backend_ns = 20.0;
        add_codes(8);
        dropped = '{2};
        run_case("missing_done_latency_90");

        defaults();
        coarse_ns = 50.0;
        amp_ns = 20.0;
        backend_ns = 20.0;
        short_reset_ns = 0.1;
        add_codes(8, 21);
        run_case("short_reset_latency_90");

        // Trim changed while converting, at several points of the period. The
        // levels give backend codes far from 32, where the two weights differ.
        offsets = '{10.0, 0.0, 0.1, 25.0, 49.9};
        foreach (offsets[index]) begin
            defaults();
            for (int sample = 0; sample < 12; sample++) begin
                add(level_of_code(300 + 37 * sample + ((sample % 2) ? 13 : -13)));
            end
            trim_sample = 4;
            trim_offset_ns = offsets[index];
            new_trim = 384;
            run_case($sformatf("trim_change_%0.1f", offsets[index]));
        end

        defaults();
        coarse_ns = 50.0;
        amp_ns = 20.0;
        backend_ns = 20.0;
        for (int sample = 0; sample < 12; sample++) begin
            add(level_of_code(700 - 29 * sample + ((sample % 2) ? 14 : -14)));
        end
        start_trim = 384;
        trim_sample = 3;
        trim_offset_ns = 30.0;
        new_trim = 700;
        run_case("trim_change_latency_90");

        defaults();
        add_codes(8, 41);
        trim_sample = 0;
        trim_offset_ns = 10.0;
        new_trim = 576;
        run_case("trim_change_first_sample");

        // Gain away from 8 with the matching trim, W = gain * 4
        defaults();
        gain = 7.5;
        start_trim = 384;
        add_codes(16, 3);
        run_case("gain_7.5");

        defaults();
        gain = 8.5;
        start_trim = 640;
        add_codes(16, 5);
        run_case("gain_8.5");

        // Beyond full scale, and half an LSB either side of both ends
        defaults();
        add(0.85);
        add(-0.85);
        add(0.9);
        add(-0.9);
        add(level_of_code(1023));
        add(level_of_code(1024));
        add(level_of_code(0));
        add(level_of_code(-1));
        add(1.2);
        add(-1.2);
        add(level_of_code(512));
        run_case("full_scale");

        defaults();
        gain = 8.5;
        start_trim = 640;
        add(0.9);
        add(-0.9);
        add(level_of_code(1024));
        add(level_of_code(-1));
        add(level_of_code(1023));
        add(level_of_code(0));
        run_case("full_scale_gain_8.5");

        // Test mode: forced coarse codes, including the pair the weight trim uses,
        // with test mode dropped and raised between them
        defaults();
        add(level_of_code(528), 1'b1, 6'b100000);
        add(level_of_code(528), 1'b1, 6'b100001);
        add(level_of_code(528), 1'b1, 6'b011111);
        add(level_of_code(530), 1'b1, 6'b111111);
        add(level_of_code(490), 1'b1, 6'b000000);
        add(level_of_code(700), 1'b0, 6'b101010);
        add(level_of_code(300), 1'b0, 6'b010101);
        add(level_of_code(301), 1'b1, 6'b010101);
        add(level_of_code(302), 1'b1, 6'b101010);
        add(level_of_code(511), 1'b1, 6'b011110);
        add(level_of_code(100), 1'b0, 6'b111111);
        add(level_of_code(900), 1'b0, 6'b000000);
        add(level_of_code(901), 1'b1, 6'b110011);
        run_case("test_mode");

        // Test mode dropped at a read with no code: a lost done, then a trim change
        defaults();
        for (int sample = 0; sample < 12; sample++) begin
            add(level_of_code(200 + 53 * sample), sample < 4 || (sample >= 6 && sample < 9), 6'(33 + 5 * sample));
        end
        dropped = '{2};
        trim_sample = 7;
        trim_offset_ns = 30.0;
        new_trim = 448;
        run_case("test_mode_idle_reads");

        rst_n = 1'b0;
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
