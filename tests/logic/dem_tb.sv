// Self-checking testbench of dem against an independent model of the assignment rule.
`timescale 1ns/10ps

module dem_tb;

  localparam real PERIOD = 488.28;
  localparam int RANDOM_CYCLES = 4000;
  int seed = 20480;

  logic clk = 1'b1;
  logic rst_n;                // starts unknown so that asserting it is an edge
  logic q1_hi = 1'b0, q1_lo = 1'b0, q2_hi = 1'b0, q2_lo = 1'b0;
  wire a_hi, a_lo, b_hi, b_lo, e_hi, e_lo, c_hi, c_lo, d1_hi, d1_lo, d2_hi, d2_lo;

  dem dut (
    .clk, .rst_n, .q1_hi, .q1_lo, .q2_hi, .q2_lo,
    .a_hi, .a_lo, .b_hi, .b_lo, .e_hi, .e_lo, .c_hi, .c_lo,
    .d1_hi, .d1_lo, .d2_hi, .d2_lo
  );

  always #(PERIOD / 2) clk = ~clk;

  // REFERENCE MODEL
  int model_sum = 0;          // running sum of (B - A)
  int model_a, model_b, model_d1, model_d2;
  int observed_sum = 0;       // the same sum rebuilt from the outputs
  int failures = 0;
  int unknowns = 0;
  int checks = 0;
  bit covered [-2:2][-1:1][-1:1];

  function automatic int code(input logic hi, input logic lo);
    return hi && !lo ? 1 : lo && !hi ? -1 : 0;
  endfunction

  function automatic int magnitude(input int value);
    return value < 0 ? -value : value;
  endfunction

  task automatic drive(input int d1, input int d2);
    q1_hi = d1 > 0;
    q1_lo = d1 < 0;
    q2_hi = d2 > 0;
    q2_lo = d2 < 0;
  endtask

  // Both assignments are tried and the one whose sum lands nearer zero is kept.
  // On a tie cell A takes D1.
  task automatic model_step;
    int d1, d2, keep_sum, swap_sum;
    d1 = code(q1_hi, q1_lo);
    d2 = code(q2_hi, q2_lo);
    keep_sum = model_sum + d2 - d1;
    swap_sum = model_sum + d1 - d2;
    covered[model_sum][d1][d2] = 1'b1;
    if (magnitude(swap_sum) < magnitude(keep_sum)) begin
      model_a = d2;
      model_b = d1;
      model_sum = swap_sum;
    end else begin
      model_a = d1;
      model_b = d2;
      model_sum = keep_sum;
    end
    model_d1 = d1;
    model_d2 = d2;
  endtask

  task automatic model_reset;
    model_sum = 0;
    observed_sum = 0;
    model_a = 0;
    model_b = 0;
    model_d1 = 0;
    model_d2 = 0;
  endtask

  // OUTPUT CHECKS
  function automatic bit known_outputs;
    return (^{a_hi, a_lo, b_hi, b_lo, e_hi, e_lo, c_hi, c_lo,
              d1_hi, d1_lo, d2_hi, d2_lo}) !== 1'bx;
  endfunction

  task automatic report(input string what);
    failures++;
    if (failures <= 20)
      $display("dem_tb: %0.1f ns: %s", $realtime, what);
  endtask

  task automatic check_zero(input string phase);
    checks++;
    if (!known_outputs()) begin
      unknowns++;
      $display("dem_tb: %0.1f ns: unknown output %s", $realtime, phase);
    end else if ({a_hi, a_lo, b_hi, b_lo, e_hi, e_lo, c_hi, c_lo,
                  d1_hi, d1_lo, d2_hi, d2_lo} != '0)
      report($sformatf("nonzero code %s", phase));
  endtask

  task automatic check_outputs;
    int a, b, e, c, d1, d2;
    checks++;
    if (!known_outputs()) begin
      unknowns++;
      if (unknowns <= 20)
        $display("dem_tb: %0.1f ns: unknown output after reset", $realtime);
      return;
    end
    if ((a_hi && a_lo) || (b_hi && b_lo) || (e_hi && e_lo) || (c_hi && c_lo) ||
        (d1_hi && d1_lo) || (d2_hi && d2_lo))
      report("a code pair has both bits set");
    a = code(a_hi, a_lo);
    b = code(b_hi, b_lo);
    e = code(e_hi, e_lo);
    c = code(c_hi, c_lo);
    d1 = code(d1_hi, d1_lo);
    d2 = code(d2_hi, d2_lo);
    observed_sum += b - a;
    if (a != model_a || b != model_b)
      report($sformatf("A=%0d B=%0d, model A=%0d B=%0d", a, b, model_a, model_b));
    if (e != model_d1 || d1 != model_d1 || c != model_d2 || d2 != model_d2)
      report($sformatf("e=%0d d1=%0d c=%0d d2=%0d for D1=%0d D2=%0d", e, d1, c, d2,
                       model_d1, model_d2));
    if (a + b != model_d1 + model_d2)
      report($sformatf("A+B=%0d for D1+D2=%0d", a + b, model_d1 + model_d2));
    if (magnitude(observed_sum) > 2)
      report($sformatf("running sum of B-A at %0d", observed_sum));
  endtask

  // CLOCKED STEPS
  // Codes change shortly after the rising edge, as the quantizers deliver them,
  // and the outputs are checked a quarter clock after the falling edge.
  always @(negedge clk)
    if (rst_n === 1'b1)
      model_step();

  always @(negedge clk) begin
    #(PERIOD / 4);
    if (rst_n === 1'b1)
      check_outputs();
    else
      check_zero("while reset is held");
  end

  task automatic cycle(input int d1, input int d2);
    @(posedge clk);
    #5 drive(d1, d2);
    @(negedge clk);
    #1;
  endtask

  task automatic random_cycle;
    cycle(int'($urandom_range(2)) - 1, int'($urandom_range(2)) - 1);
  endtask

  // Reset is asserted between edges and must clear the outputs at once.
  task automatic pulse_reset;
    @(posedge clk);
    #20 rst_n = 1'b0;
    #1 check_zero("just after reset is asserted");
    model_reset();
    repeat (2) cycle(1, -1);
    @(posedge clk);
    #10 drive(0, 0);
    rst_n = 1'b1;
  endtask

  initial begin
    int not_covered;
    void'($urandom(seed));

    // RESET HELD FROM POWER-UP
    rst_n = 1'b0;
    #1 check_zero("at power-up with reset held");
    repeat (4) random_cycle();
    @(posedge clk);
    #10 rst_n = 1'b1;
    model_reset();

    // DIRECTED CASES
    // Each start sum from -2 to +2 is reached from a cleared state, then every
    // pair of D1 and D2 is applied.
    for (int target = -2; target <= 2; target++) begin
      for (int d1 = -1; d1 <= 1; d1++) begin
        for (int d2 = -1; d2 <= 1; d2++) begin
          pulse_reset();
          case (target)
            2:  cycle(-1, 1);
            1:  cycle(0, 1);
            -1: cycle(1, 0);
            -2: cycle(1, -1);
            default: cycle(0, 0);
          endcase
          if (model_sum != target)
            report($sformatf("directed setup reached %0d, not %0d", model_sum, target));
          cycle(d1, d2);
          cycle(0, 0);
        end
      end
    end

    // BOTH COMPARATORS OF A QUANTIZER FIRING
    // The model reads such a pair as code 0, and no output pair may carry both bits.
    for (int pair = 0; pair < 4; pair++) begin
      repeat (3) random_cycle();
      @(posedge clk);
      #5 drive(int'($urandom_range(2)) - 1, int'($urandom_range(2)) - 1);
      {q1_hi, q1_lo} = pair[0] ? 2'b11 : {q1_hi, q1_lo};
      {q2_hi, q2_lo} = pair[1] ? 2'b11 : {q2_hi, q2_lo};
      @(negedge clk);
      #1;
    end

    // RANDOM CODES
    repeat (RANDOM_CYCLES) random_cycle();
    pulse_reset();
    repeat (RANDOM_CYCLES / 4) random_cycle();

    not_covered = 0;
    for (int s = -2; s <= 2; s++)
      for (int d1 = -1; d1 <= 1; d1++)
        for (int d2 = -1; d2 <= 1; d2++)
          if (!covered[s][d1][d2])
            not_covered++;
    if (not_covered != 0)
      report($sformatf("%0d cases of start sum and codes were never applied", not_covered));

    $display("dem_tb: checks = %0d", checks);
    $display("dem_tb: failures = %0d", failures);
    $display("dem_tb: reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
