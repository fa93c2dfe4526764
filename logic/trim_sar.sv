// ==============================================================================
// trim_sar.sv  successive-approximation search of the quiescent-current code
// ==============================================================================

module trim_sar (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic       rdy,
  input  logic       cmp,
  output logic [4:0] code,
  output logic       ready
);

  localparam logic [4:0] CODE_RESET  = 5'd16;
  localparam int         WAIT_CLOCKS = 20;
  localparam int         BIT_CLOCKS  = 4;

  typedef enum logic [1:0] {WAIT, TEST, DONE} state_t;

  // ---- reset synchroniser ----
  // Assertion is asynchronous, release follows the clock so that no flop sees
  // rst_n rise inside its recovery window. rst_n also gates the release
  // directly, so the outputs below take their reset values while rst_n is
  // low even before the first clock edge.
  logic [1:0] reset_pipe;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_pipe <= 2'b00;
    else        reset_pipe <= {reset_pipe[0], 1'b1};
  end

  assign reset_n = rst_n & reset_pipe[1];

  // ---- input synchronisers ----
  logic [1:0] en_pipe, rdy_pipe;
  logic       en_sync, rdy_sync, cmp_late;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      en_pipe  <= 2'b00;
      rdy_pipe <= 2'b00;
    end else begin
      en_pipe  <= {en_pipe[0],  en};
      rdy_pipe <= {rdy_pipe[0], rdy};
    end
  end

  assign en_sync  = en_pipe[1];
  assign rdy_sync = rdy_pipe[1];

  // The comparator is sampled on the falling edge, half a clock before each
  // decision, so that a trial code gets 350 ns to settle. The half clock is
  // the sampling flop's time to resolve before the decision register reads it.
  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n) cmp_late <= 1'b0;
    else          cmp_late <= cmp;
  end

  // ---- search ----
  typedef struct packed {
    state_t     state;
    logic [4:0] wait_count;
    logic [2:0] bit_index;
    logic [1:0] phase;
    logic       ready;
  } search_t;

  localparam search_t IDLE = {WAIT, 5'd0, 3'd4, 2'd0, 1'b0};

  search_t    search;
  logic [4:0] trial;

  assign code  = reset_n ? trial : CODE_RESET;
  assign ready = reset_n & search.ready;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      search <= IDLE;
      trial  <= CODE_RESET;
    end else if (!en_sync || !rdy_sync) begin
      search <= IDLE;
      trial  <= CODE_RESET;
    end else begin
      case (search.state)
        WAIT: begin
          if (search.wait_count == 5'(WAIT_CLOCKS - 1)) begin
            search.state      <= TEST;
            search.wait_count <= '0;
          end else begin
            search.wait_count <= search.wait_count + 5'd1;
          end
        end

        TEST: begin
          if (search.phase == 2'(BIT_CLOCKS - 1)) begin
            search.phase <= '0;
            if (search.bit_index == 3'd0) begin
              trial[0]     <= cmp_late;
              search.state <= DONE;
              search.ready <= 1'b1;
            end else begin
              trial[search.bit_index]        <= cmp_late;
              trial[search.bit_index - 3'd1] <= 1'b1;
              search.bit_index               <= search.bit_index - 3'd1;
            end
          end else begin
            search.phase <= search.phase + 2'd1;
          end
        end

        DONE: ;

        default: search.state <= WAIT;
      endcase
    end
  end

endmodule
