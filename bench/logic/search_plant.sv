// ==============================================================================
// search_plant.sv  behavioural DAC and comparator around the search
// ==============================================================================

`timescale 1ns / 1ps

module search_plant (
  input  logic [4:0] code,
  input  real        target,
  input  realtime    delay,
  output logic       cmp
);

  // ---- DAC ----
  // Currents are in LSBs of the DAC, counted from code 0.
  real current;

  assign current = real'(code);

  // ---- comparator ----
  // High while the current is below the target plus half an LSB, so that the
  // search rounds to the nearest code. The transport delay lets a decision
  // in flight survive a later code step, as a slow comparator does.
  initial cmp = 1'b0;

  always @(current or target)
    cmp <= #(delay) (current < target + 0.5);

endmodule
