`timescale 1ns / 1fs

module logic_reset_tb;

  localparam real REF_HALF = 1.0e3 / 132.0;  // ns, 66 MHz
  localparam real DIV_HALF = 0.5;            // ns, 1 GHz

  // Two copies start from power-up, one with its clocks running and one with them stopped
  logic       ref_running = 1'b0;
  logic       div_running = 1'b0;
  logic       ref_stopped = 1'b0;
  logic       div_stopped = 1'b0;
  logic       rst_n;                 // unknown until asserted
  logic       en = 1'b0;
  logic       clocks_on = 1'b0;      // starts the clocks of the stopped copy after its release

  logic [4:0] code_running, code_stopped;
  logic       done_running, done_stopped;
  logic [8:0] count_running, count_stopped;

  bank_search running (
      .ref_clk(ref_running),
      .div_clk(div_running),
      .rst_n  (rst_n),
      .en     (en),
      .code   (code_running),
      .done   (done_running),
      .count  (count_running)
  );

  bank_search stopped (
      .ref_clk(ref_stopped),
      .div_clk(div_stopped),
      .rst_n  (rst_n),
      .en     (en),
      .code   (code_stopped),
      .done   (done_stopped),
      .count  (count_stopped)
  );

  // CLOCKS
  always #(REF_HALF) ref_running = ~ref_running;
  always #(DIV_HALF) div_running = ~div_running;

  always begin
    wait (clocks_on);
    #(REF_HALF) ref_stopped = ~ref_stopped;
  end

  always begin
    wait (clocks_on);
    #(DIV_HALF) div_stopped = ~div_stopped;
  end

  // UNKNOWN OUTPUT BITS
  // A bit is counted once, at the first check that finds it X or Z.
  logic [14:0] seen_running = '0;
  logic [14:0] seen_stopped = '0;
  int          checks = 0;

  function automatic string bit_name(input int index);
    if (index >= 10) return $sformatf("code[%0d]", index - 10);
    if (index == 9) return "done";
    return $sformatf("count[%0d]", index);
  endfunction

  function automatic int unknown_bits(input logic [14:0] outputs);
    int total = 0;
    for (int index = 0; index < 15; index++) if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) total++;
    return total;
  endfunction

  task automatic check(input string step);
    logic [14:0] outputs_running, outputs_stopped;
    outputs_running = {code_running, done_running, count_running};
    outputs_stopped = {code_stopped, done_stopped, count_stopped};
    checks++;
    for (int index = 0; index < 15; index++) begin
      if (outputs_running[index] !== 1'b0 && outputs_running[index] !== 1'b1 && !seen_running[index]) begin
        seen_running[index] = 1'b1;
        $display("UNKNOWN running %s %b %s", bit_name(index), outputs_running[index], step);
      end
      if (outputs_stopped[index] !== 1'b0 && outputs_stopped[index] !== 1'b1 && !seen_stopped[index]) begin
        seen_stopped[index] = 1'b1;
        $display("UNKNOWN stopped %s %b %s", bit_name(index), outputs_stopped[index], step);
      end
    end
  endtask

  // MAIN
  // Nothing has a value at power-up, so before reset every register of both copies is X.
  initial begin
    #40.3 $display("POWERUP %0d %0d", unknown_bits({code_running, done_running, count_running}),
                   unknown_bits({code_stopped, done_stopped, count_stopped}));
    rst_n = 1'b0;
    #1 check("asserted");

    repeat (20) begin
      #5 check("held");
    end

    // Release 2 ns after an edge of the running reference
    @(posedge ref_running);
    #2 rst_n = 1'b1;
    #1 check("released");
    repeat (10) begin
      #5 check("released_clocks_stopped");
    end

    clocks_on = 1'b1;
    repeat (40) begin
      @(posedge ref_running);
      #3 check("released_en_low");
    end

    $display("RESET %0d %0d", checks, $countones(seen_running) + $countones(seen_stopped));
    $finish;
  end

endmodule
