`timescale 1ns / 1ps

// Output logic of the converter. Every backend done writes the sample's raw
// coarse and backend bits into one of two entries, picked by the sample's
// parity, and the clk side reads the entries in turn, so each code comes out on
// the second rising clk edge after its sampling edge. The code is the coarse
// value plus the backend residue scaled by 32/W, where the trim word sets W and
// a small serial divider works out 2048/W once after reset and after each trim
// change. The reset comes already synchronised from clock_gen, so both sides
// leave it on the same falling clk edge.
module output_logic (
    input  logic        clk,
    input  logic        rst_sync_n,
    input  logic        done,
    input  logic        parity,
    input  logic [5:0]  r,
    input  logic [5:0]  b,
    input  logic        test_mode,
    input  logic [9:0]  trim,
    output logic [9:0]  code,
    output logic        valid,
    output logic [11:0] raw
);

    // Quotient 2048/W in units of 1/32 and the divider it comes from
    localparam int ScaleBits = 12;
    localparam int DivisorBits = 12;

    // Capture on done
    logic [11:0] entry_even;
    logic [11:0] entry_odd;
    logic [1:0]  written_toggle;
    logic [1:0]  read_toggle;

    always_ff @(posedge done or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            entry_even     <= '0;
            entry_odd      <= '0;
            written_toggle <= 2'b00;
        end else begin
            if (parity) begin
                entry_odd <= {r, b};
            end else begin
                entry_even <= {r, b};
            end
            written_toggle[parity] <= ~written_toggle[parity];
        end
    end

    // Divider for 2048/W
    //
    // Every rising edge runs six restoring steps of one quotient bit each,
    // starting from the reset state. The reset is released on a falling edge,
    // and the edge that reads the first sample is the third rising edge after
    // that, so the two rising edges before it give all twelve quotient bits.
    // On the rising edge these flops are also half a period clear of the
    // reset release. The divisor is 64 W = 1536 + trim and the partial remainder
    // starts at 1024, so the twelve bits give floor(2^22 / (64 W)), which is
    // 2048/W in units of 1/32. Truncation costs at most 1/64 LSB of code.
    localparam int BitsPerStep = 6;

    logic [9:0]             trim_seen;
    logic                   trim_seen_valid;
    logic [1:0]             divide_steps;
    logic [DivisorBits-1:0] divisor;
    logic [DivisorBits-1:0] remainder;
    logic [DivisorBits-1:0] remainder_next;
    logic [BitsPerStep-1:0] quotient_bits;
    logic [ScaleBits-1:0]   scale;
    logic                   scale_ready;

    assign divisor = 12'd1536 + {2'b00, trim};

    // The partial remainder stays below the divisor, so twice it fits in 13 bits
    always_comb begin
        logic [DivisorBits:0] doubled;

        remainder_next = remainder;
        for (int step = BitsPerStep - 1; step >= 0; step--) begin
            doubled = {remainder_next, 1'b0};
            quotient_bits[step] = doubled >= {1'b0, divisor};
            if (quotient_bits[step]) begin
                doubled = doubled - {1'b0, divisor};
            end
            remainder_next = doubled[DivisorBits-1:0];
        end
    end

    // Trim is a static setting and is compared without a synchroniser. A word
    // caught while it changes differs from trim_seen on the next edge, which
    // starts the division again. The first edge after reset has no trim_seen
    // to compare, so the division that reset started goes on.
    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            trim_seen       <= '0;
            trim_seen_valid <= 1'b0;
        end else begin
            trim_seen       <= trim;
            trim_seen_valid <= 1'b1;
        end
    end

    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            divide_steps <= 2'd2;
            remainder    <= 12'd1024;
            scale        <= '0;
            scale_ready  <= 1'b0;
        end else if (trim_seen_valid && trim != trim_seen) begin
            divide_steps <= 2'd2;
            remainder    <= 12'd1024;
            scale_ready  <= 1'b0;
        end else if (divide_steps != 0) begin
            remainder    <= remainder_next;
            scale        <= {scale[ScaleBits-BitsPerStep-1:0], quotient_bits};
            divide_steps <= divide_steps - 2'd1;
            scale_ready  <= divide_steps == 2'd1;
        end
    end

    // Read side
    logic        parity_q;
    logic        select;
    logic [11:0] selected;
    logic        entry_written;

    assign select = ~parity_q;
    assign selected = select ? entry_odd : entry_even;

    // The written toggle crosses from the done domain with no synchroniser.
    // This is safe because done always comes at least 10 ns before the clk
    // edge that reads its entry, and that entry is not written again until
    // after the read.
    assign entry_written = written_toggle[select] ^ read_toggle[select];

    // Code arithmetic
    logic [5:0]         coarse_r;
    logic [5:0]         backend_b;
    logic [5:0]         coarse_sum;
    logic signed [6:0]  backend_offset;
    logic signed [19:0] backend_scaled;
    logic signed [23:0] code_x2048;
    logic signed [12:0] code_rounded;
    logic [9:0]         code_clipped;

    assign coarse_r = selected[11:6];
    assign backend_b = selected[5:0];

    assign coarse_sum = {1'b0, coarse_r[5], 4'b0000}
                      + {2'b00, coarse_r[4], 3'b000}
                      + {3'b000, coarse_r[3], 2'b00}
                      + {4'b0000, coarse_r[2], 1'b0}
                      + {5'b00000, coarse_r[1]}
                      + {5'b00000, coarse_r[0]};

    assign backend_offset = $signed({1'b0, backend_b}) - 7'sd32;
    assign backend_scaled = backend_offset * $signed({1'b0, scale});

    // D * 2048 = (512 + 32 (R - 16)) * 2048 + (B - 32) * scale, where the
    // first term is just R << 16. Adding 1024 before the shift rounds half up.
    assign code_x2048 = $signed({2'b00, coarse_sum, 16'h0000})
                      + 24'sd1024
                      + $signed({{4{backend_scaled[19]}}, backend_scaled});
    assign code_rounded = code_x2048[23:11];

    always_comb begin
        if (code_rounded < 0) begin
            code_clipped = 10'd0;
        end else if (code_rounded > 13'sd1023) begin
            code_clipped = 10'd1023;
        end else begin
            code_clipped = code_rounded[9:0];
        end
    end

    // Output registers
    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            parity_q    <= 1'b1;
            read_toggle <= 2'b00;
            code        <= '0;
            valid       <= 1'b0;
            raw         <= '0;
        end else begin
            parity_q <= select;
            valid    <= entry_written && scale_ready;

            if (entry_written) begin
                read_toggle[select] <= ~read_toggle[select];
            end

            if (entry_written && scale_ready) begin
                code <= code_clipped;
                raw  <= test_mode ? selected : '0;
            end else if (!test_mode) begin
                raw <= '0;
            end
        end
    end

endmodule
