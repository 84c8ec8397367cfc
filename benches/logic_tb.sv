`timescale 1ns / 1fs

module logic_tb;

  localparam real REF_PERIOD   = 1.0e3 / 66.0;  // ns
  localparam real WINDOW       = 16.0 * REF_PERIOD;
  localparam real VCO_STARTUP  = 3.0;           // ns from en to the first divider edge, before the offset
  localparam int  SEARCH_LIMIT = 300;           // reference cycles

  // Search kinds, numbered as in the runs file
  localparam int NORMAL       = 0;
  localparam int RESET_MID    = 1;
  localparam int EN_FALL      = 2;
  localparam int EN_PULSE     = 3;
  localparam int NEVER_STARTS = 4;
  localparam int STOPS        = 5;

  // DUT state encoding
  localparam logic [1:0] WAKE    = 2'd1;
  localparam logic [1:0] MEASURE = 2'd2;

  logic       ref_clk = 1'b0;
  logic       div_clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       en = 1'b0;
  logic [4:0] code;
  logic       done;
  logic [8:0] count;

  real        table_hz[32];
  int         run_index = 0;
  int         kind;
  real        offset;            // ns added to VCO_STARTUP

  bank_search dut (
      .ref_clk(ref_clk),
      .div_clk(div_clk),
      .rst_n  (rst_n),
      .en     (en),
      .code   (code),
      .done   (done),
      .count  (count)
  );

  // REFERENCE
  // Every edge is placed from its ideal time, so the rounding to a femtosecond never builds up
  // and the clock runs at exactly 66 MHz on average. Phases are taken from the ideal times.
  longint     ref_edges = 0;
  real        ref_next;
  real        ref_rise = 0.0;    // ideal time of the latest rising edge
  real        ref_rise_at = 0.0; // the same edge in simulated time

  initial forever begin
    ref_next = (ref_edges + 1) * REF_PERIOD / 2.0;
    #(ref_next - $realtime);
    ref_edges++;
    if (!ref_clk) begin
      ref_rise    = ref_next;
      ref_rise_at = $realtime;
    end
    ref_clk = ~ref_clk;
  end

  // Ideal time of now, counted from the latest rising reference edge
  function automatic real ideal_now();
    return ref_rise + ($realtime - ref_rise_at);
  endfunction

  // BEHAVIOURAL DIVIDER
  // The period follows the code at every half period. A stop or a new start bumps the
  // generation, which ends the running loop at its next edge.
  logic       div_run = 1'b0;
  int         div_generation = 0;
  int         running_generation;
  real        div_start;
  real        div_next;
  real        div_rise = -1.0;   // ideal time of the latest rising edge

  function automatic real half_period(input logic [4:0] setting);
    if (^setting === 1'bx) return 0.5;
    return 2.0e9 / table_hz[setting];
  endfunction

  task automatic start_divider(input real at);
    div_start = at;
    div_generation++;
    div_run = 1'b1;
  endtask

  task automatic stop_divider();
    div_generation++;
    div_run = 1'b0;
  endtask

  always begin
    div_clk = 1'b0;
    wait (div_run);
    running_generation = div_generation;
    div_next = div_start;
    while (div_run && div_generation == running_generation) begin
      #(div_next - $realtime);
      if (div_run && div_generation == running_generation) begin
        div_clk = ~div_clk;
        if (div_clk) divider_rise(div_next);
        div_next = div_next + half_period(code);
      end
    end
  end

  // WINDOW PHASES
  // Windows open at the edge where a MEASURE step starts and close 16 cycles later. A window
  // is printed when its count is read, so an interrupted one never is.
  int         starts = 0;        // searches started since the run began
  int         windows = 0;       // windows opened since the latest start
  logic       window_open = 1'b0;
  real        open_time;
  real        close_time;
  real        first_rise;
  int         window_code;
  int         window_edges;

  function automatic void divider_rise(input real at);
    div_rise = at;
    if (window_open && at > open_time) begin
      if (first_rise < 0.0) first_rise = at;
      if (at <= close_time) window_edges++;
    end
  endfunction

  function automatic real window_phase();
    if (first_rise < 0.0) return -1.0;
    return (first_rise - open_time) / (2.0 * half_period(window_code[4:0]));
  endfunction

  always @(posedge ref_clk) begin
    if (dut.state == WAKE && dut.step_cycle == 5'd0) begin
      starts++;
      windows = 0;
      window_open = 1'b0;
      $display("START %0d", run_index);
    end

    if (dut.state == MEASURE && dut.step_cycle == 5'd17 && window_open) begin
      $display("WINDOW %0d %0d %0d %.6f %.12f %0d", run_index, windows - 1, window_code, open_time,
               window_phase(), window_edges);
      window_open = 1'b0;
    end

    // A divider edge in this same femtosecond may already have run, with its ideal time past the opening.
    if (dut.state == MEASURE && dut.step_cycle == 5'd0) begin
      open_time    = ref_rise;
      close_time   = ref_rise + WINDOW;
      window_code  = code;
      first_rise   = -1.0;
      window_edges = 0;
      if (div_run && div_rise > open_time) begin
        first_rise   = div_rise;
        window_edges = 1;
      end
      window_open = 1'b1;
      windows++;
    end
  end

  // RUN STEPS
  task automatic reset_dut();
    @(posedge ref_clk);
    #2 rst_n = 1'b0;
    repeat (3) @(posedge ref_clk);
    #2 rst_n = 1'b1;
    repeat (2) @(posedge ref_clk);
  endtask

  // Returns 2 ns after the edge that starts the given step of the given window.
  task automatic wait_for_step(input int window, input int step);
    int cycles = 0;
    do begin
      @(posedge ref_clk);
      #2;
      cycles++;
    end while (!(dut.state == MEASURE && windows == window + 1 && dut.step_cycle == step) &&
               cycles < SEARCH_LIMIT);
  endtask

  task automatic raise_en();
    en = 1'b1;
    start_divider(ideal_now() + VCO_STARTUP + offset);
  endtask

  task automatic one_run();
    int cycles = 0;

    en = 1'b0;
    stop_divider();
    reset_dut();
    starts = 0;
    windows = 0;
    window_open = 1'b0;
    $display("RUN %0d", run_index);

    @(posedge ref_clk);
    #2.5;
    if (kind == NEVER_STARTS) en = 1'b1;
    else raise_en();

    // INTERRUPTIONS
    // Each comes in the middle of a window, 2 ns after a reference edge.
    case (kind)
      RESET_MID: begin
        wait_for_step(2, 8);
        rst_n = 1'b0;
        #1 $display("CLEARED %0d %b %b", run_index, code, done);
        repeat (3) @(posedge ref_clk);
        #2 rst_n = 1'b1;
      end
      EN_FALL: begin
        wait_for_step(2, 8);
        en = 1'b0;
        stop_divider();
        repeat (20) @(posedge ref_clk);
        #1 $display("CLEARED %0d %b %b", run_index, code, done);
        #1.5 raise_en();
      end
      EN_PULSE: begin
        wait_for_step(1, 8);
        en = 1'b0;
        stop_divider();
        #10 raise_en();
      end
      STOPS: begin
        wait_for_step(2, 8);
        stop_divider();
        $display("STOP %0d %.6f", run_index, ideal_now());
      end
      default: ;
    endcase

    while (done !== 1'b1 && cycles < SEARCH_LIMIT) begin
      @(posedge ref_clk);
      cycles++;
    end
    repeat (2) @(posedge ref_clk);
    #1 $display("RESULT %0d %b %b %b %0d", run_index, code, done, count, starts);
  endtask

  // MAIN
  initial begin
    string path;
    int    file;
    int    read;

    if (!$value$plusargs("runs=%s", path)) begin
      $display("ERROR no +runs=FILE given");
      $finish;
    end
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("ERROR cannot open %s", path);
      $finish;
    end

    while ($fscanf(file, "%d %f", kind, offset) == 2) begin
      for (int setting = 0; setting < 32; setting++) begin
        read = $fscanf(file, "%f", table_hz[setting]);
        if (read != 1) begin
          $display("ERROR run %0d has no frequency for code %0d", run_index, setting);
          $finish;
        end
      end
      one_run();
      run_index++;
    end
    $display("END %0d", run_index);
    $finish;
  end

endmodule
