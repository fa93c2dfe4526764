// ==============================================================================
// trim_sar_cosim.sv  trim_sar with vector ports for d_cosim
// ==============================================================================

`timescale 1ns / 1ps

// The co-simulation shim orders scalar ports by its own rules, so every
// signal travels in one input and one output vector.
module trim_sar_cosim (
  input  logic [4:0] din,
  output logic [5:0] dout
);

  trim_sar search (
    .clk   (din[0]),
    .rst_n (din[1]),
    .en    (din[2]),
    .rdy   (din[3]),
    .cmp   (din[4]),
    .code  (dout[4:0]),
    .ready (dout[5])
  );

endmodule
