// ==============================================================================
// trim_sar_reset_tb.sv  reset test of the search, unknown outputs
// ==============================================================================

`timescale 1ns / 1ps

module trim_sar_reset_tb;

  localparam realtime PERIOD  = 100ns;
  localparam int      CLOCKS  = 60;     // a whole search after release
  localparam int      STDERR  = 32'h8000_0002;

  // rst_n is low from time 0 and every input is unknown until release.
  logic       clk   = 1'b0;
  logic       rst_n = 1'b0;
  logic       en    = 1'bx;
  logic       rdy   = 1'bx;
  logic       cmp   = 1'bx;
  logic       running = 1'b0;
  logic [4:0] code;
  logic       ready;
  int         unknowns, wrong, samples;

  always #(PERIOD / 2) if (running) clk = ~clk;

  trim_sar dut (.clk, .rst_n, .en, .rdy, .cmp, .code, .ready);

  // Each port is tested on its own, because Icarus reports every
  // concatenation as unknown.
  task automatic sample(input string phase, input logic in_reset);
    int bits;
    bits = 0;
    for (int index = 0; index < 5; index++)
      bits += $isunknown(code[index]);
    bits += $isunknown(ready);
    samples++;
    if (bits > 0) begin
      unknowns += bits;
      $fdisplay(STDERR, "miss: %0d unknown output bits %s at %0.0f ns, code %b ready %b",
                bits, phase, $realtime, code, ready);
    end
    if (in_reset && (code !== 5'd16 || ready !== 1'b0)) begin
      wrong++;
      $fdisplay(STDERR, "miss: code %b ready %b %s at %0.0f ns, not the reset values",
                code, ready, phase, $realtime);
    end
  endtask

  initial begin
    // reset with the clock stopped
    for (realtime wait_time = 1ns; wait_time <= 10us; wait_time *= 10) begin
      #(wait_time);
      sample("in reset, clock stopped", 1'b1);
    end

    // The flops of the search need one clock edge with rst_n low before
    // release, because simulation clears them only on an event. The outputs
    // do not wait for it.
    running = 1'b1;
    repeat (2) begin
      @(negedge clk);
      sample("in reset, clock running", 1'b1);
    end

    // release with known inputs, then a whole search
    en  = 1'b1;
    rdy = 1'b1;
    cmp = 1'b0;
    @(posedge clk);
    #30ns;
    rst_n = 1'b1;
    repeat (CLOCKS) begin
      @(negedge clk);
      sample("after release", 1'b0);
    end

    // reset again with the clock stopped
    running = 1'b0;
    #1us;
    rst_n = 1'b0;
    #1ns;
    sample("in a second reset, clock stopped", 1'b1);

    $display("reset_samples = %0d", samples);
    $display("reset_wrong = %0d", wrong);
    $display("reset_unknowns = %0d", unknowns);
    $finish(0);
  end

endmodule
