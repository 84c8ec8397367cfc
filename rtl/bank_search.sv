// Start-up search for the VCO capacitor bank code nearest 3960 MHz.

module bank_search (
    input  logic       ref_clk,  // 66 MHz reference
    input  logic       div_clk,  // VCO divided by 4
    input  logic       rst_n,
    input  logic       en,       // VCO enable, asynchronous
    output logic [4:0] code,     // 0 is the highest frequency
    output logic       done,
    output logic [8:0] count     // last completed count
);

  // 3960 MHz / 4 over 16 reference cycles of 66 MHz
  localparam logic [8:0] TARGET = 9'd240;

  // Step timing in reference cycles, counted from the cycle the trial code is applied
  localparam logic [4:0] WINDOW_OPEN  = 5'd0;
  localparam logic [4:0] WINDOW_CLOSE = 5'd16;
  localparam logic [4:0] COUNT_READ   = 5'd17;
  localparam logic [4:0] WAKE_LAST    = 5'd1;   // two wake cycles

  typedef enum logic [1:0] {
    IDLE,
    WAKE,
    MEASURE,
    PICK
  } state_t;

  state_t      state;
  logic        en_meta, en_sync;
  logic [4:0]  step_cycle;
  logic [2:0]  trial_bit;
  logic        final_count;    // extra count of code 0
  logic        window;
  logic [8:0]  div_count;
  logic [8:0]  count_kept;     // count of the latest kept trial
  logic [8:0]  count_cleared;  // count of the latest cleared trial
  logic        above;
  logic [4:0]  decided_code;

  // EN SYNCHRONISER
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      en_meta <= 1'b0;
      en_sync <= 1'b0;
    end else begin
      en_meta <= en;
      en_sync <= en_meta;
    end
  end

  // TRIAL DECISION
  always_comb begin
    above = div_count > TARGET;
    decided_code = code;
    if (!above) decided_code[trial_bit] = 1'b0;
  end

  // SEARCH SEQUENCER
  // Reset release needs no synchroniser here. While rst_n is low and just after,
  // every flop but en_meta has its reset value at its input, so a release close
  // to a clock edge cannot upset it.
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= IDLE;
      code          <= '0;
      done          <= 1'b0;
      count         <= '0;
      step_cycle    <= '0;
      trial_bit     <= '0;
      final_count   <= 1'b0;
      window        <= 1'b0;
      count_kept    <= '0;
      count_cleared <= '0;
    end else if (!done) begin
      if (!en_sync) begin
        state      <= IDLE;
        code       <= '0;
        step_cycle <= '0;
        window     <= 1'b0;
      end else begin
        case (state)
          IDLE: begin
            state      <= WAKE;
            step_cycle <= '0;
          end

          WAKE: begin
            step_cycle <= step_cycle + 1'b1;
            if (step_cycle == WAKE_LAST) begin
              state       <= MEASURE;
              step_cycle  <= '0;
              trial_bit   <= 3'd4;
              code        <= 5'b10000;
              final_count <= 1'b0;
            end
          end

          MEASURE: begin
            step_cycle <= step_cycle + 1'b1;
            if (step_cycle == WINDOW_OPEN)  window <= 1'b1;
            if (step_cycle == WINDOW_CLOSE) window <= 1'b0;

            // The counter stops two div_clk edges after the window closes, so one
            // idle cycle leaves its bus static for any div_clk above 150 MHz
            if (step_cycle == COUNT_READ) begin
              step_cycle <= '0;
              count      <= div_count;
              if (final_count) begin
                count_kept <= div_count;
                state      <= PICK;
              end else begin
                if (above) count_kept <= div_count;
                else count_cleared <= div_count;
                code <= decided_code;
                if (trial_bit != 3'd0) begin
                  trial_bit              <= trial_bit - 1'b1;
                  code[trial_bit - 3'd1] <= 1'b1;
                end else if (decided_code == 5'd0) begin
                  final_count <= 1'b1;
                end else begin
                  state <= PICK;
                end
              end
            end
          end

          // The latest kept trial was code c and the latest cleared one was c+1,
          // so no count is repeated here. Code c+1 wins only when its distance
          // 240 - count(c+1) is below count(c) - 240, which leaves a tie on c.
          PICK: begin
            if (code != 5'd31 && ({1'b0, count_kept} + {1'b0, count_cleared} > {TARGET, 1'b0}))
              code <= code + 1'b1;
            done <= 1'b1;
          end
        endcase
      end
    end
  end

  // COUNTER
  bank_search_counter counter (
      .div_clk(div_clk),
      .rst_n  (rst_n),
      .window (window),
      .value  (div_count)
  );

endmodule


// Prescaled edge counter in the div_clk domain.

module bank_search_counter (
    input  logic       div_clk,
    input  logic       rst_n,
    input  logic       window,  // from the ref_clk domain
    output logic [8:0] value
);

  logic       window_meta, window_sync, window_last;
  logic       start;
  logic [2:0] low;
  logic [5:0] high;
  logic [5:0] high_next;
  logic       carry;

  // WINDOW SYNCHRONISER
  // The window must be seen low here between two steps, so div_clk must be
  // running within the wake cycles after en rises.
  always_ff @(posedge div_clk or negedge rst_n) begin
    if (!rst_n) begin
      window_meta <= 1'b0;
      window_sync <= 1'b0;
      window_last <= 1'b0;
    end else begin
      window_meta <= window;
      window_sync <= window_meta;
      window_last <= window_sync;
    end
  end

  assign start = window_sync && !window_last;

  // PRESCALER AND HIGH COUNT
  // The carry is registered one edge before the prescaler wraps, and high+1 is
  // registered ahead, so the high bits see only a mux on the fast path.
  always_ff @(posedge div_clk or negedge rst_n) begin
    if (!rst_n) begin
      low       <= '0;
      high      <= '0;
      high_next <= 6'd1;
      carry     <= 1'b0;
    end else if (start) begin
      low       <= 3'd1;
      high      <= '0;
      high_next <= 6'd1;
      carry     <= 1'b0;
    end else begin
      high_next <= high + 1'b1;
      if (window_sync) begin
        low   <= low + 1'b1;
        carry <= low == 3'd6;
        if (carry) high <= high_next;
      end
    end
  end

  assign value = {high, low};

endmodule
