`timescale 1ns / 1fs

module bank_search_tb;

  // The reference runs at 66.03 MHz rather than 66 MHz. Then 16 cycles are
  // 242328000 fs, which divides exactly by 230, 240 and 250, so those counts
  // come out exact instead of within one.
  localparam real REF_HALF       = 7.57275;
  localparam real WINDOW_NS      = 32.0 * REF_HALF;
  localparam real MHZ_PER_COUNT  = 4000.0 / WINDOW_NS;
  localparam real TARGET         = 240.0;
  localparam real VCO_STARTUP    = 3.0;
  localparam int  SEARCH_CYCLES  = 130;  // bound on any search, in reference cycles
  localparam int  MIN_CYCLES     = 90;   // five steps of 18 cycles

  logic       ref_clk = 1'b0;
  logic       div_clk = 1'b0;
  logic       rst_n;  // unknown until the first reset edge
  logic       en = 1'b0;
  logic [4:0] code;
  logic       done;
  logic [8:0] count;

  logic       ref_run = 1'b0;
  logic       x_check = 1'b0;
  real        vco_mhz[32];
  int         errors = 0;
  string      case_name;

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
  always begin
    wait (ref_run);
    #(REF_HALF) ref_clk = ~ref_clk;
  end

  // BEHAVIOURAL VCO
  // div_clk runs only while en is high, as the divided VCO does.
  always begin
    div_clk = 1'b0;
    wait (en === 1'b1);
    #(VCO_STARTUP);
    while (en === 1'b1) begin
      #(half_period(code));
      div_clk = ~div_clk;
    end
  end

  function automatic real half_period(input logic [4:0] setting);
    if (^setting === 1'bx) return 0.5;
    return 2000.0 / vco_mhz[setting];
  endfunction

  // OUTPUT X MONITOR
  // The XOR reduction is used because Icarus takes if ($isunknown(...)) as true
  // even for a known operand.
  always @(posedge ref_clk or negedge rst_n) begin
    if (x_check && ^{code, done, count} === 1'bx) fail($sformatf("unknown output code=%b done=%b count=%b", code, done, count));
  end

  // CHECK HELPERS
  function automatic void fail(input string message);
    errors++;
    $display("FAIL %s at %0t: %s", case_name, $realtime, message);
  endfunction

  function automatic real expected_count(input int setting);
    return vco_mhz[setting] / MHZ_PER_COUNT;
  endfunction

  function automatic real mhz_for_count(input real window_count);
    return window_count * MHZ_PER_COUNT;
  endfunction

  // Code of the last count taken, from successive approximation on the ideal
  // counts. The tables keep every trial at least one count away from the
  // threshold, so quantisation cannot flip a bit.
  function automatic int last_counted_code();
    int result = 0;
    int trial = 0;
    for (int bit_index = 4; bit_index >= 0; bit_index--) begin
      trial = result | (1 << bit_index);
      if (expected_count(trial) > TARGET) result = trial;
    end
    return (result == 0) ? 0 : trial;
  endfunction

  function automatic void linear_table(input real code0_mhz, input real step_mhz);
    for (int setting = 0; setting < 32; setting++) vco_mhz[setting] = code0_mhz - step_mhz * setting;
  endfunction

  task automatic ref_cycles(input int cycles);
    repeat (cycles) @(posedge ref_clk);
  endtask

  task automatic apply_reset();
    rst_n = 1'b0;
    en    = 1'b0;
    ref_run = 1'b1;
    #1;
    x_check = 1'b1;
    ref_cycles(4);
    #1 rst_n = 1'b1;
    ref_cycles(4);
  endtask

  // Raises en and waits for done, returning the search time in reference cycles.
  task automatic search(output int cycles);
    #2.5 en = 1'b1;
    cycles = 0;
    while (!done && cycles < SEARCH_CYCLES) begin
      @(posedge ref_clk);
      cycles++;
    end
    if (!done) fail($sformatf("no done within %0d reference cycles", SEARCH_CYCLES));
    else if (cycles < MIN_CYCLES) fail($sformatf("done after only %0d reference cycles", cycles));
    #1;
  endtask

  task automatic check_code(input int expected, input int alternative = -1);
    int last_code;
    real ideal;
    if (code !== expected[4:0] && !(alternative >= 0 && code === alternative[4:0]))
      fail($sformatf("code %0d, expected %0d", code, expected));
    if (done !== 1'b1) fail("done is not asserted");

    last_code = last_counted_code();
    ideal = expected_count(last_code);
    if (count < $floor(ideal) || count > $ceil(ideal))
      fail($sformatf("count %0d, expected %0.2f from code %0d", count, ideal, last_code));
  endtask

  task automatic run_table(input int expected, input int alternative = -1);
    int cycles;
    apply_reset();
    search(cycles);
    check_code(expected, alternative);
    $display("INFO %s: code %0d count %0d after %0d reference cycles", case_name, code, count, cycles);
  endtask

  // CASES
  task automatic case_upper_nearer();
    linear_table(5990.0, 100.0);  // 3990 MHz at code 20, 3890 MHz at 21
    run_table(20);
  endtask

  task automatic case_lower_nearer();
    linear_table(5530.0, 100.0);  // 4030 MHz at code 15, 3930 MHz at 16
    run_table(16);
  endtask

  // Counts of 250 and 230 are both 10 away from the target.
  task automatic case_tie();
    for (int setting = 0; setting < 32; setting++) vco_mhz[setting] = mhz_for_count(430.0 - 20.0 * setting);
    run_table(9);
    if (count !== 9'd250) fail($sformatf("tie count %0d, expected exactly 250", count));
  endtask

  // Code 16 counts exactly 240, which is not above the target and must be
  // cleared. Either way the result is 16, but the last count differs.
  task automatic case_threshold();
    for (int setting = 0; setting < 32; setting++) vco_mhz[setting] = mhz_for_count(400.0 - 10.0 * setting);
    run_table(16);
    if (count !== 9'd250) fail($sformatf("last count %0d, expected exactly 250 from code 15", count));
  endtask

  task automatic case_code0_below();
    linear_table(3900.0, 20.0);
    run_table(0);
  endtask

  // div_clk at 160 MHz, close to the slowest for which the count is static
  // one reference cycle after the window closes
  task automatic case_slow_divider();
    linear_table(640.0, 0.0);
    run_table(0);
  endtask

  task automatic case_code0_upper();
    linear_table(3910.0, 20.0);
    vco_mhz[0] = 3990.0;
    run_table(0);
  endtask

  task automatic case_code0_lower();
    linear_table(3970.0, 20.0);
    vco_mhz[0] = 4100.0;  // 3950 MHz at code 1
    run_table(1);
  endtask

  task automatic case_code31_end();
    linear_table(4700.0, 10.0);
    run_table(31);
  endtask

  task automatic case_code31_lower();
    linear_table(7050.0, 100.0);  // 4050 MHz at code 30, 3950 MHz at 31
    run_table(31);
  endtask

  // Bank of the real VCO, where 3980 MHz (code 20) and 3945 MHz (code 21) are
  // within one count of each other, so either answer is right.
  task automatic case_realistic();
    linear_table(4680.0, 35.0);
    run_table(20, 21);
  endtask

  task automatic case_reset_before_en();
    int cycles;
    linear_table(5530.0, 100.0);
    apply_reset();
    ref_cycles(200);
    if (done !== 1'b0 || code !== 5'd0) fail($sformatf("search ran while en was low, code %0d done %b", code, done));
    search(cycles);
    check_code(16);
  endtask

  task automatic case_restart();
    int cycles;
    linear_table(5990.0, 100.0);
    apply_reset();
    #2.5 en = 1'b1;
    ref_cycles(55);
    en = 1'b0;
    ref_cycles(4);
    if (code !== 5'd0 || done !== 1'b0) fail($sformatf("no restart after en fell, code %0d done %b", code, done));
    linear_table(5530.0, 100.0);
    ref_cycles(60);
    if (code !== 5'd0 || done !== 1'b0) fail($sformatf("search moved while en was low, code %0d done %b", code, done));
    search(cycles);
    check_code(16);
  endtask

  task automatic case_hold_after_done();
    int cycles;
    linear_table(5990.0, 100.0);
    apply_reset();
    search(cycles);
    check_code(20);
    en = 1'b0;
    linear_table(5530.0, 100.0);
    ref_cycles(60);
    if (code !== 5'd20 || done !== 1'b1) fail($sformatf("result lost after en fell, code %0d done %b", code, done));
    en = 1'b1;
    ref_cycles(SEARCH_CYCLES);
    if (code !== 5'd20 || done !== 1'b1) fail($sformatf("search ran again after done, code %0d done %b", code, done));
    rst_n = 1'b0;
    #1;
    if (code !== 5'd0 || done !== 1'b0) fail("reset does not clear the result");
  endtask

  // Outputs must be known while rst_n is low with no clock running at all.
  task automatic case_no_x();
    linear_table(5530.0, 100.0);
    #5 x_check = 1'b1;
    #20;
    if (^{code, done, count} === 1'bx || code !== 5'd0 || done !== 1'b0 || count !== 9'd0)
      fail($sformatf("outputs after reset without clocks code=%b done=%b count=%b", code, done, count));
    ref_run = 1'b1;
    ref_cycles(20);
    rst_n = 1'b1;
    ref_cycles(20);
    run_table(16);
  endtask

  // Trial codes must change every 18 reference cycles.
  task automatic case_step_timing();
    realtime changes[5];
    realtime en_time;
    int index = 0;
    linear_table(5530.0, 100.0);
    apply_reset();
    #2.5 en = 1'b1;
    en_time = $realtime;
    while (index < 5) begin
      @(code);
      changes[index] = $realtime;
      index++;
    end
    for (int step = 1; step < 5; step++) begin
      if ((changes[step] - changes[step - 1]) - 36.0 * REF_HALF > 1.0e-6 ||
          (changes[step] - changes[step - 1]) - 36.0 * REF_HALF < -1.0e-6)
        fail($sformatf("step %0d took %0.6f ns", step, changes[step] - changes[step - 1]));
    end
    if (changes[0] - en_time > 6.0 * 2.0 * REF_HALF)
      fail($sformatf("first trial %0.3f ns after en", changes[0] - en_time));
    wait (done === 1'b1);
    check_code(16);
  endtask

  // MAIN
  initial begin
    if (!$value$plusargs("case=%s", case_name)) begin
      $display("FAIL no +case given");
      $finish;
    end
    linear_table(5530.0, 100.0);
    rst_n = 1'b0;

    // Icarus cannot branch a case statement on a string
    if (case_name == "upper_nearer") case_upper_nearer();
    else if (case_name == "lower_nearer") case_lower_nearer();
    else if (case_name == "tie") case_tie();
    else if (case_name == "threshold") case_threshold();
    else if (case_name == "code0_below") case_code0_below();
    else if (case_name == "code0_upper") case_code0_upper();
    else if (case_name == "slow_divider") case_slow_divider();
    else if (case_name == "code0_lower") case_code0_lower();
    else if (case_name == "code31_end") case_code31_end();
    else if (case_name == "code31_lower") case_code31_lower();
    else if (case_name == "realistic") case_realistic();
    else if (case_name == "reset_before_en") case_reset_before_en();
    else if (case_name == "restart") case_restart();
    else if (case_name == "hold_after_done") case_hold_after_done();
    else if (case_name == "no_x") case_no_x();
    else if (case_name == "step_timing") case_step_timing();
    else fail("unknown case");

    if (errors == 0) $display("PASS %s", case_name);
    else $display("FAIL %s with %0d errors", case_name, errors);
    $finish;
  end

  // Bound on simulated time in case a wait never returns
  initial begin
    #20000;
    fail("simulation time limit");
    $display("FAIL %s with %0d errors", case_name, errors);
    $finish;
  end

endmodule
