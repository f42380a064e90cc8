// Self-checking testbench of smash_out against an independent model of its outputs.
`timescale 1ns/10ps

module smash_out_tb;

  localparam real PERIOD = 488.28;
  localparam int HOLD_LIMIT = 16;
  localparam int RANDOM_RUNS = 1500;
  int seed = 8000;

  logic clk = 1'b0;
  logic rst_n;                // starts unknown so that asserting it is an edge
  logic d1_hi = 1'b0, d1_lo = 1'b0, d2_hi = 1'b0, d2_lo = 1'b0;
  wire [1:0] d1, d2;
  wire [2:0] y;
  wire ovf;

  smash_out dut (.clk, .rst_n, .d1_hi, .d1_lo, .d2_hi, .d2_lo, .d1, .d2, .y, .ovf);

  always #(PERIOD / 2) clk = ~clk;

  // REFERENCE MODEL
  // The model keeps the last HOLD_LIMIT codes of D2 and compares them all, so it
  // shares no counter with the design.
  int model_d1 = 0, model_d2 = 0;
  int history [$];
  bit model_ovf = 1'b0;
  int failures = 0;
  int unknowns = 0;
  int checks = 0;
  int ovf_cycles = 0;

  function automatic int code(input logic hi, input logic lo);
    return hi && !lo ? 1 : lo && !hi ? -1 : 0;
  endfunction

  function automatic int signed_value(input logic [2:0] bits, input int width);
    int value = bits & ((1 << width) - 1);
    return bits[width-1] ? value - (1 << width) : value;
  endfunction

  task automatic model_step;
    model_d1 = code(d1_hi, d1_lo);
    model_d2 = code(d2_hi, d2_lo);
    history.push_back(model_d2);
    if (history.size() > HOLD_LIMIT)
      void'(history.pop_front());
    model_ovf = history.size() == HOLD_LIMIT && model_d2 != 0;
    foreach (history[i])
      if (history[i] != model_d2)
        model_ovf = 1'b0;
  endtask

  task automatic model_reset;
    model_d1 = 0;
    model_d2 = 0;
    model_ovf = 1'b0;
    history.delete();
  endtask

  // OUTPUT CHECKS
  function automatic bit known_outputs;
    return (^{d1, d2, y, ovf}) !== 1'bx;
  endfunction

  task automatic report(input string what);
    failures++;
    if (failures <= 20)
      $display("smash_out_tb: %0.1f ns: %s", $realtime, what);
  endtask

  task automatic check_outputs(input string phase);
    int got_d1, got_d2, got_y;
    checks++;
    if (!known_outputs()) begin
      unknowns++;
      if (unknowns <= 20)
        $display("smash_out_tb: %0.1f ns: unknown output %s", $realtime, phase);
      return;
    end
    got_d1 = signed_value({1'b0, d1}, 2);
    got_d2 = signed_value({1'b0, d2}, 2);
    got_y = signed_value(y, 3);
    if (got_d1 != model_d1 || got_d2 != model_d2 || got_y != model_d1 + model_d2 || ovf != model_ovf)
      report($sformatf("%s: D1=%0d D2=%0d y=%0d ovf=%0b, model D1=%0d D2=%0d y=%0d ovf=%0b", phase,
                       got_d1, got_d2, got_y, ovf, model_d1, model_d2, model_d1 + model_d2, model_ovf));
    if (ovf)
      ovf_cycles++;
  endtask

  task automatic check_cleared(input string phase);
    checks++;
    if (!known_outputs()) begin
      unknowns++;
      $display("smash_out_tb: %0.1f ns: unknown output %s", $realtime, phase);
    end else if ({d1, d2, y, ovf} != '0)
      report($sformatf("outputs not cleared %s", phase));
  endtask

  // CLOCKED STEPS
  // Codes change shortly after the falling edge, as dem delivers them, and the
  // outputs are checked a quarter clock after the rising edge.
  always @(posedge clk)
    if (rst_n === 1'b1)
      model_step();
    else
      model_reset();

  always @(posedge clk) begin
    #(PERIOD / 4);
    check_outputs(rst_n === 1'b1 ? "running" : "while reset is held");
  end

  task automatic drive(input logic [3:0] bits);
    @(negedge clk);
    #5 {d1_hi, d1_lo, d2_hi, d2_lo} = bits;
  endtask

  function automatic logic [1:0] pair(input int value);
    return value > 0 ? 2'b10 : value < 0 ? 2'b01 : 2'b00;
  endfunction

  task automatic hold(input int d1_code, input int d2_code, input int clocks);
    repeat (clocks) drive({pair(d1_code), pair(d2_code)});
  endtask

  // Holds D2 for a given number of clocks from a zero code, and checks ovf at the
  // last of them against the rule itself, apart from the model.
  task automatic hold_and_check(input int d2_code, input int clocks);
    hold(0, 0, 1);
    hold(int'($urandom_range(2)) - 1, d2_code, clocks);
    @(posedge clk);
    #(PERIOD / 4);
    if (ovf !== (clocks >= HOLD_LIMIT && d2_code != 0))
      report($sformatf("ovf=%b after D2=%0d for %0d clocks", ovf, d2_code, clocks));
  endtask

  // Reset is asserted between edges and must clear the outputs at once.
  task automatic pulse_reset;
    @(negedge clk);
    #20 rst_n = 1'b0;
    #1 check_cleared("just after reset is asserted");
    hold(1, -1, 2);
    @(negedge clk);
    #10 rst_n = 1'b1;
  endtask

  initial begin
    int length;
    logic [3:0] bits;
    void'($urandom(seed));

    // RESET HELD FROM POWER-UP
    #1 rst_n = 1'b0;
    #1 check_cleared("at power-up with reset held");
    hold(-1, 1, 3);
    @(negedge clk);
    #10 rst_n = 1'b1;

    // EVERY CODE PAIR, LEGAL OR NOT
    for (int pattern = 0; pattern < 16; pattern++)
      drive(pattern[3:0]);

    // OVERLOAD EDGE
    for (int d2_code = -1; d2_code <= 1; d2_code++)
      for (int clocks = 14; clocks <= 18; clocks++)
        hold_and_check(d2_code, clocks);
    hold(0, 1, 15);
    hold(0, -1, 16);
    hold(0, 1, 15);
    drive(4'b0011);
    hold(0, 1, 15);
    repeat (20) drive(4'b0011);
    hold(1, 1, 40);
    pulse_reset();
    hold(1, 1, 16);
    if (ovf_cycles == 0)
      report("ovf was never asserted");

    // RANDOM RUNS
    // Runs of one code make long holds of D2 frequent.
    for (int run = 0; run < RANDOM_RUNS; run++) begin
      length = $urandom_range(3) == 0 ? $urandom_range(12, 24) : $urandom_range(1, 4);
      bits[1:0] = $urandom_range(3);
      repeat (length) begin
        bits[3:2] = $urandom_range(3);
        drive(bits);
      end
      if (run == RANDOM_RUNS / 2)
        pulse_reset();
    end
    @(posedge clk);
    #(PERIOD / 2);

    $display("smash_out_tb: checks = %0d", checks);
    $display("smash_out_tb: ovf_cycles = %0d", ovf_cycles);
    $display("smash_out_tb: failures = %0d", failures);
    $display("smash_out_tb: reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
