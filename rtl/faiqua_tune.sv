// Counter search that steps the filter tuning code until the replica period matches the reference clock.
module faiqua_tune #(
  parameter logic [8:0] TARGET = 9'd250,   // in half cycles of clk
  parameter int WAIT_CYCLES = 128,
  parameter int PERIODS = 32,
  parameter int TIMEOUT = 512
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       pd,         // power-down, static
  input  logic       cmp,        // decided on the rising edge of clk
  input  logic       cmp_fall,   // decided on the falling edge of clk
  input  logic [4:0] code_init,
  output logic [4:0] code,
  output logic       locked,
  output logic       replica_en
);

  localparam int TIMER_LIMIT = (WAIT_CYCLES > TIMEOUT) ? WAIT_CYCLES : TIMEOUT;
  localparam int TIMER_BITS = $clog2(TIMER_LIMIT + 1);
  localparam int EDGE_BITS = $clog2(PERIODS + 1);
  localparam logic [4:0] CODE_MAX = 5'd31;

  typedef enum logic [1:0] {
    IDLE,
    SETTLE,
    ARM,
    COUNT
  } state_t;

  // RESET SYNCHRONISER
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // INPUT SYNCHRONISERS
  // Every chain clears to zero, so a start held high through reset is taken as
  // a rising edge when reset is released, and a pd held high through reset is
  // taken two cycles after it.
  logic [2:0] start_sync;  // two stages, then the edge detector
  logic [2:0] pd_sync;
  logic [2:0] cmp_sync;
  logic       fall_sample;
  logic [1:0] fall_sync;
  logic       start_rise;
  logic       pd_hold;
  logic       pd_release;
  logic       rise_even;   // on a rising-edge decision
  logic       rise_odd;    // on a falling-edge decision
  logic       cmp_rise;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      start_sync <= 3'b000;
      pd_sync    <= 3'b000;
      cmp_sync   <= 3'b000;
      fall_sync  <= 2'b00;
    end else begin
      start_sync <= {start_sync[1:0], start};
      pd_sync    <= {pd_sync[1:0], pd};
      cmp_sync   <= {cmp_sync[1:0], cmp};
      fall_sync  <= {fall_sync[0], fall_sample};
    end

  // cmp_fall is sampled on the falling edge, a whole cycle after its own
  // decision as cmp is, and then has half a cycle to settle before the rising
  // edge takes it. cmp_sync[1] and fall_sync[0] then hold the decisions of one
  // clock period in order, and fall_sync[1] the one before them.
  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) fall_sample <= 1'b0;
    else          fall_sample <= cmp_fall;

  assign start_rise = start_sync[1] & ~start_sync[2];
  assign pd_hold    = pd_sync[1];
  assign pd_release = pd_sync[2] & ~pd_sync[1];
  assign rise_even  = cmp_sync[1] & ~fall_sync[1];
  assign rise_odd   = fall_sync[0] & ~cmp_sync[1];
  assign cmp_rise   = rise_even | rise_odd;

  // SEARCH STATE
  state_t                 state;
  logic [TIMER_BITS-1:0]  timer;        // settling wait, then cycles since the last cmp edge
  logic [8:0]             count;        // half cycles from the window's first cmp edge
  logic [EDGE_BITS-1:0]   edges;        // cmp edges since the first one
  logic                   first_window;
  logic signed [9:0]      prev_error;
  logic [4:0]             code_reg;
  logic [4:0]             prev_code;
  logic [4:0]             start_code;   // code and locked when the search began
  logic                   start_locked;
  logic                   search_due;   // search to run on the release of pd

  // POWER-DOWN
  // pd aborts a search and puts back the code and locked that it began with.
  // replica_en stays low through pd. The replica's start pull is off in pd too,
  // and precharges it from the release of pd. A search that pd aborted, a start during pd,
  // or no lock since reset leaves search_due set, and the release of pd then
  // begins a search with the usual settling wait.
  logic search_begin;
  logic abort;

  assign search_begin = !pd_hold && (start_rise || (pd_release && search_due));
  assign abort        = pd_hold && (state != IDLE);

  // WINDOW DECISION
  logic [8:0]        count_next;
  logic [9:0]        count_sum;
  logic [8:0]        window_count;
  logic signed [9:0] error;
  logic [8:0]        error_mag;
  logic [8:0]        prev_mag;
  logic              slow;
  logic              fast;
  logic              at_end;
  logic              sign_change;
  logic              window_end;
  logic              lock_now;
  logic [4:0]        lock_code;
  logic [4:0]        step_code;

  // COUNT
  // count_next reaches the falling-edge decision of the period in hand, so a
  // window that closes on its rising-edge decision is one half cycle shorter.
  // Both saturate at 511.
  assign count_next   = (count >= 9'd509) ? 9'd511 : count + 9'd2;
  assign count_sum    = {1'b0, count} + 10'd2 - {9'd0, rise_even};
  assign window_count = count_sum[9] ? 9'd511 : count_sum[8:0];

  assign error      = $signed({1'b0, window_count}) - $signed({1'b0, TARGET});
  assign error_mag  = error[9] ? 9'(-error) : error[8:0];
  assign prev_mag   = prev_error[9] ? 9'(-prev_error) : prev_error[8:0];
  assign slow       = !error[9] && (error != 10'sd0);
  assign fast       = error[9];
  assign at_end     = (slow && code_reg == 5'd0) || (fast && code_reg == CODE_MAX);
  assign sign_change = (fast && !prev_error[9] && prev_error != 10'sd0)
                    || (slow && prev_error[9]);

  assign window_end = (state == COUNT) && cmp_rise && (edges == EDGE_BITS'(PERIODS - 1));

  always_comb begin
    lock_now  = 1'b0;
    lock_code = code_reg;
    if (first_window) begin
      lock_now = (error == 10'sd0) || at_end;
    end else if (error_mag <= 9'd1) begin
      lock_now = 1'b1;
    end else if (sign_change) begin
      // The last step overshot, so keep whichever code read closer.
      lock_now = 1'b1;
      if (prev_mag < error_mag) lock_code = prev_code;
    end else begin
      lock_now = at_end;
    end
  end

  assign step_code = slow ? code_reg - 5'd1 : code_reg + 5'd1;

  // SEQUENCER
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state        <= IDLE;
      timer        <= '0;
      count        <= '0;
      edges        <= '0;
      first_window <= 1'b1;
      prev_error   <= '0;
      locked       <= 1'b0;
      replica_en   <= 1'b0;
      start_locked <= 1'b0;
      search_due   <= 1'b1;
    end else if (pd_hold) begin
      if (abort) begin
        state      <= IDLE;
        locked     <= start_locked;
        replica_en <= 1'b0;
      end
      if (abort || start_rise) search_due <= 1'b1;
    end else if (search_begin) begin
      state        <= SETTLE;
      timer        <= '0;
      first_window <= 1'b1;
      start_locked <= locked;
      locked       <= 1'b0;
      replica_en   <= 1'b1;
    end else begin
      case (state)
        IDLE: ;

        SETTLE:
          if (timer == TIMER_BITS'(WAIT_CYCLES - 1)) begin
            state <= ARM;
            timer <= '0;
          end else begin
            timer <= timer + 1'b1;
          end

        ARM, COUNT: begin
          timer <= cmp_rise ? '0 : timer + 1'b1;
          count <= count_next;
          if (cmp_rise) edges <= edges + 1'b1;

          if (state == ARM && cmp_rise) begin
            state <= COUNT;
            count <= {8'd0, rise_even};
            edges <= '0;
          end else if (window_end) begin
            first_window <= 1'b0;
            prev_error   <= error;
            if (lock_now) begin
              state      <= IDLE;
              locked     <= 1'b1;
              replica_en <= 1'b0;
              search_due <= 1'b0;
            end else begin
              state <= ARM;
            end
          end else if (!cmp_rise && timer == TIMER_BITS'(TIMEOUT - 1)) begin
            state      <= IDLE;
            replica_en <= 1'b0;
          end
        end

        default: state <= IDLE;
      endcase
    end

  // CODE REGISTER
  // The code has no asynchronous load, so code_init is loaded on every clock
  // edge in reset and is passed straight to the output until reset is released.
  /* verilator lint_off SYNCASYNCNET */
  always_ff @(posedge clk)
    if (!reset_n) begin
      code_reg   <= code_init;
      start_code <= code_init;
    end else if (abort) begin
      code_reg <= start_code;
    end else if (search_begin) begin
      start_code <= code_reg;
    end else if (window_end) begin
      prev_code <= code_reg;
      code_reg  <= lock_now ? lock_code : step_code;
    end

  /* verilator lint_on SYNCASYNCNET */

  assign code = reset_n ? code_reg : code_init;

endmodule
