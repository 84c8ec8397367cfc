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
  logic        en_clear_n;
  logic        en_caught, en_meta, en_sync;
  logic [4:0]  step_cycle;
  logic [2:0]  trial_bit;
  logic        final_count;    // extra count of code 0
  logic [3:0]  phase, phase_sample;
  logic [5:0]  high, high_sample;
  logic [5:0]  high_late, high_late_sample;
  logic [8:0]  edge_count;     // divider edges at the latest reference edge
  logic [8:0]  open_value;     // divider edges where the window opened
  logic [8:0]  div_count;
  logic [8:0]  count_kept;     // count of the latest kept trial
  logic [8:0]  count_cleared;  // count of the latest cleared trial
  logic        above;
  logic [4:0]  decided_code;

  // EN SYNCHRONISER
  // A low en clears the first flop at once, which holds the low level until the
  // next reference edge, so a pulse shorter than a cycle still restarts the search.
  assign en_clear_n = rst_n & en;

  always_ff @(posedge ref_clk or negedge en_clear_n) begin
    if (!en_clear_n) en_caught <= 1'b0;
    else en_caught <= 1'b1;
  end

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      en_meta <= 1'b0;
      en_sync <= 1'b0;
    end else begin
      en_meta <= en_caught;
      en_sync <= en_meta;
    end
  end

  // COUNTER SAMPLES
  // The counter is sampled at every reference edge and read one cycle later,
  // which leaves a metastable bit over 10 ns to settle, so one stage is enough
  // and the window stays 16 cycles inside an 18-cycle step. A sample is coherent
  // because at most one prescaler bit changes at an edge and the high bits are
  // taken from the copy that is furthest from its own change.
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      phase_sample     <= '0;
      high_sample      <= '0;
      high_late_sample <= '0;
    end else begin
      phase_sample     <= phase;
      high_sample      <= high;
      high_late_sample <= high_late;
    end
  end

  // Prescaler states in the order they follow the high count's step
  always_comb begin
    case (phase_sample)
      4'b1000: edge_count = {high_late_sample + 6'd1, 3'd0};
      4'b0000: edge_count = {high_late_sample + 6'd1, 3'd1};
      4'b0001: edge_count = {high_sample, 3'd2};
      4'b0011: edge_count = {high_sample, 3'd3};
      4'b0111: edge_count = {high_sample, 3'd4};
      4'b1111: edge_count = {high_sample, 3'd5};
      4'b1110: edge_count = {high_late_sample, 3'd6};
      4'b1100: edge_count = {high_late_sample, 3'd7};
      default: edge_count = '0;
    endcase
  end

  assign div_count = edge_count - open_value;

  // TRIAL DECISION
  always_comb begin
    above = div_count > TARGET;
    decided_code = code;
    if (!above) decided_code[trial_bit] = 1'b0;
  end

  // SEARCH SEQUENCER
  // Reset release needs no synchroniser here. While rst_n is low and just after,
  // every flop but en_caught has its reset value at its input, so a release close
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
      count_kept    <= '0;
      count_cleared <= '0;
      open_value    <= '0;
    end else if (!done) begin
      if (!en_sync) begin
        state      <= IDLE;
        code       <= '0;
        step_cycle <= '0;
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
            if (step_cycle == WINDOW_OPEN + 5'd1) open_value <= edge_count;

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
      .div_clk  (div_clk),
      .rst_n    (rst_n),
      .phase    (phase),
      .high     (high),
      .high_late(high_late)
  );

endmodule


// Free-running divider edge counter for sampling from another clock domain.

module bank_search_counter (
    input  logic       div_clk,
    input  logic       rst_n,
    output logic [3:0] phase,      // Johnson prescaler
    output logic [5:0] high,       // steps as phase enters 1000
    output logic [5:0] high_late   // high four edges later
);

  // Every path here has at most one gate, with no enable or clear, so the
  // counter closes at 1.2 GHz with the slow library.
  logic       wrap_next;
  logic [5:0] toggle;
  logic [5:2] ones;          // ones[i] is every high bit below i set
  logic [2:0][5:0] high_delay;

  // PRESCALER AND HIGH COUNT
  // The high bits toggle together one edge after their toggles are registered,
  // and the ones chain settles within four of the eight edges between steps.
  // Reset release needs no synchroniser, because the prescaler's only non-zero
  // next state after reset is another legal state.
  always_ff @(posedge div_clk or negedge rst_n) begin
    if (!rst_n) begin
      phase      <= '0;
      wrap_next  <= 1'b0;
      toggle     <= '0;
      ones       <= '0;
      high       <= '0;
      high_delay <= '0;
      high_late  <= '0;
    end else begin
      phase     <= {phase[2:0], ~phase[3]};
      wrap_next <= phase[0] & phase[3];
      toggle[0] <= wrap_next;
      toggle[1] <= wrap_next & high[0];
      for (int i = 2; i < 6; i++) toggle[i] <= wrap_next & ones[i];
      ones[2] <= high[0] & high[1];
      for (int i = 3; i < 6; i++) ones[i] <= ones[i - 1] & high[i - 1];
      high <= high ^ toggle;

      high_delay[0] <= high;
      high_delay[1] <= high_delay[0];
      high_delay[2] <= high_delay[1];
      high_late     <= high_delay[2];
    end
  end

endmodule
