// ==============================================================================
// trim_sar_tb.sv  self-checking testbench of the search
// ==============================================================================

`timescale 1ns / 1ps

module trim_sar_tb;

  localparam realtime    PERIOD       = 100ns;
  localparam logic [4:0] CODE_RESET   = 5'd16;
  localparam int         READY_CLOCKS = 42;     // 2 synchroniser, 20 wait, 5 bits of 4
  localparam int         RESET_CLOCKS = 2;      // reset synchroniser after rst_n rises
  localparam int         RESTART_MAX  = 3;      // clocks from a low en or rdy to code 16
  localparam int         TIMEOUT      = 200;    // clocks to wait for ready
  localparam int         WATCHDOG     = 100000; // clocks of the whole run
  localparam int         STDERR       = 32'h8000_0002;

  // ---- device and plant ----
  logic       clk   = 1'b0;
  logic       rst_n = 1'b0;
  logic       en    = 1'b0;
  logic       rdy   = 1'b0;
  logic       cmp;
  logic [4:0] code;
  logic       ready;
  real        target = 16.0;
  realtime    delay  = 20ns;

  always #(PERIOD / 2) clk = ~clk;

  trim_sar dut (.clk, .rst_n, .en, .rdy, .cmp, .code, .ready);

  search_plant plant (.code, .target, .delay, .cmp);

  // ---- bookkeeping ----
  string      case_name = "power-on";
  int         cases, failures, case_misses;
  logic [4:0] expected;
  int         ready_clocks = READY_CLOCKS;

  task automatic miss(input string text);
    if (case_misses == 0) failures++;
    case_misses++;
    $fdisplay(STDERR, "miss: %s: %s at %0.0f ns", case_name, text, $realtime);
  endtask

  task automatic start_case(input string name);
    case_name   = name;
    case_misses = 0;
    cases++;
  endtask

  function automatic logic [4:0] nearest(input real value);
    if (value <= 0.0)  return 5'd0;
    if (value >= 31.0) return 5'd31;
    return 5'($rtoi(value + 0.5));
  endfunction

  // ---- monitors ----
  // Inputs are counted on the rising edge and the outputs are checked on the
  // falling edge, after the edge's updates.
  int         held, low;
  logic       last_ready = 1'b0;
  logic [4:0] last_code;
  logic       checking = 1'b0;

  always @(posedge clk) begin
    if (en && rdy && rst_n) begin
      held <= held + 1;
      low  <= 0;
    end else begin
      held <= 0;
      low  <= low + 1;
    end
  end

  always @(negedge clk) begin
    if (checking) begin
      // Icarus reports every concatenation as unknown, so each port is
      // tested on its own.
      if ($isunknown(code) || $isunknown(ready))
        miss($sformatf("outputs unknown, code %b ready %b", code, ready));
      if (low >= RESTART_MAX && (code !== CODE_RESET || ready !== 1'b0))
        miss($sformatf("no restart %0d clocks after en or rdy fell, code %0d ready %b",
                       low, code, ready));
      if (ready === 1'b1 && last_ready !== 1'b1 && held != ready_clocks)
        miss($sformatf("ready rose %0d clocks after en and rdy, not %0d", held, ready_clocks));
      if (ready === 1'b1 && code !== expected)
        miss($sformatf("code %0d with ready, expected %0d", code, expected));
      if (ready === 1'b1 && last_ready === 1'b1 && code !== last_code)
        miss($sformatf("code moved from %0d to %0d while ready", last_code, code));
      if (ready !== 1'b1 && last_ready === 1'b1 && low == 0)
        miss("ready fell while en and rdy stayed high");
    end
    last_ready <= ready;
    last_code  <= code;
  end

  initial begin
    repeat (WATCHDOG) @(posedge clk);
    $fdisplay(STDERR, "error: watchdog after %0d clocks in case %s", WATCHDOG, case_name);
    $fatal(1);
  end

  // ---- sequences ----
  // Inputs move 30 ns after a rising edge, clear of the sampling edges.
  task automatic after_edge(input int clocks = 1);
    repeat (clocks) @(posedge clk);
    #30ns;
  endtask

  task automatic drop_inputs();
    after_edge();
    en  = 1'b0;
    rdy = 1'b0;
    after_edge(RESTART_MAX + 1);
  endtask

  task automatic raise_inputs();
    en = 1'b1;
    after_edge(3);
    rdy = 1'b1;
  endtask

  task automatic await_ready();
    int clocks;
    clocks = 0;
    while (ready !== 1'b1 && clocks < TIMEOUT) begin
      @(negedge clk);
      clocks++;
    end
    if (ready !== 1'b1) miss($sformatf("ready not high after %0d clocks", TIMEOUT));
  endtask

  task automatic aim(input real value);
    target   = value;
    expected = nearest(value);
  endtask

  task automatic start_search(input real value);
    drop_inputs();
    aim(value);
    raise_inputs();
  endtask

  task automatic finish_search();
    await_ready();
    after_edge(5);
  endtask

  task automatic search_for(input real value);
    start_search(value);
    finish_search();
  endtask

  // rdy low for five clocks from the given clock, with a new target
  task automatic drop_rdy(input int clocks, input real value);
    after_edge(clocks);
    rdy = 1'b0;
    after_edge(5);
    aim(value);
    rdy = 1'b1;
    finish_search();
  endtask

  // ---- cases ----
  initial begin
    after_edge(3);
    rst_n = 1'b1;
    after_edge(RESET_CLOCKS + 1);
    checking = 1'b1;

    // every target code, between codes on both sides
    for (int value = 0; value < 32; value++) begin
      for (int side = -1; side <= 1; side += 2) begin
        start_case($sformatf("target %0d%s0.3", value, side < 0 ? "-" : "+"));
        search_for(value + 0.3 * side);
      end
    end

    // targets outside the code range
    start_case("target above code 31");
    search_for(40.0);
    start_case("target below code 0");
    search_for(-3.0);

    // comparator settling 345 ns after each code step, inside the 350 ns
    // that a trial code is given before its decision
    delay = 345ns;
    for (int value = 0; value < 32; value++) begin
      start_case($sformatf("late comparator, target %0d+0.3", value));
      search_for(value + 0.3);
    end
    delay = 20ns;

    // rdy falls during the 2 us wait, in the third bit and after the
    // search, and the target moves while it is low
    start_case("rdy falls while waiting");
    start_search(7.2);
    drop_rdy(12, 23.3);

    start_case("rdy falls while searching");
    start_search(11.3);
    drop_rdy(32, 26.7);

    start_case("rdy falls after the search");
    search_for(4.3);
    drop_rdy(0, 19.7);

    // en low for two clocks in the middle of the search
    start_case("en toggled while searching");
    start_search(29.3);
    after_edge(30);
    en = 1'b0;
    after_edge(2);
    en = 1'b1;
    finish_search();

    // the target moves after the search, and the code holds
    start_case("target moves after the search");
    search_for(13.3);
    target = 2.3;
    after_edge(50);

    // rst_n asserted in the middle of the search clears the outputs at once
    start_case("reset while searching");
    start_search(21.3);
    after_edge(35);
    rst_n = 1'b0;
    #1ns;
    if (code !== CODE_RESET || ready !== 1'b0)
      miss($sformatf("code %0d ready %b 1 ns after rst_n fell", code, ready));
    after_edge(3);
    ready_clocks = READY_CLOCKS + RESET_CLOCKS;
    rst_n = 1'b1;
    finish_search();
    ready_clocks = READY_CLOCKS;

    checking = 1'b0;
    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
