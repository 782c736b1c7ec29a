`timescale 1ns / 1ps

// Single-vector wrapper of output_logic for the ngspice d_cosim model.
// The d_cosim port lists are MSB first, so [clk rst_sync_n ... trim0] fills din
// from bit 26 down to bit 0.
//
//   din[26]     clk          dout[22:13]  code[9:0]
//   din[25]     rst_sync_n   dout[12]     valid
//   din[24]     done         dout[11:0]   raw[11:0]
//   din[23]     parity
//   din[22:17]  r[5:0]
//   din[16:11]  b[5:0]
//   din[10]     test_mode
//   din[9:0]    trim[9:0]
module output_logic_cosim (
    input  logic [26:0] din,
    output logic [22:0] dout
);

    output_logic logic_core (
        .clk        (din[26]),
        .rst_sync_n (din[25]),
        .done       (din[24]),
        .parity     (din[23]),
        .r          (din[22:17]),
        .b          (din[16:11]),
        .test_mode  (din[10]),
        .trim       (din[9:0]),
        .code       (dout[22:13]),
        .valid      (dout[12]),
        .raw        (dout[11:0])
    );

endmodule
