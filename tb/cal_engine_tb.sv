`timescale 1ns / 1ps

module cal_engine_tb;

  localparam real PERIOD = 31.25;
  localparam int N0_16 = cal_pkg::N0_16;
  localparam int KNOM_16 = cal_pkg::KNOM_16;
  localparam int C_MID_16 = cal_pkg::C_MID_16;
  localparam int N_LO = cal_pkg::N_LO;
  localparam int N_HI = cal_pkg::N_HI;
  localparam int SETTLE_CYCLES = cal_pkg::SETTLE_CYCLES;

  // counts nearest e = -20 % and +20 %, where N - N0 is K / 0.8 and K / 1.2
  localparam int COUNT_SLOW = (N0_16 + KNOM_16 * 5 / 4 + 8) / 16;
  localparam int COUNT_FAST = (N0_16 + KNOM_16 * 5 / 6 + 8) / 16;
  localparam int TIMEOUT = 255;
  localparam int HOLD_CYCLES = 20;

  // divider length follows the largest quotient in the window
  localparam int D_LO = 16 * N_LO - N0_16;
  localparam int DIVIDE_CYCLES = $clog2((2 * 1600 * KNOM_16 + D_LO) / (2 * D_LO) + 1);

  localparam int NEVER = -1;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic cmp = 1'b0;
  wire [4:0] code;
  wire done, err, cal_en, int_rst;

  cal_engine #(
      .N0_16(N0_16),
      .KNOM_16(KNOM_16),
      .C_MID_16(C_MID_16),
      .N_LO(N_LO),
      .N_HI(N_HI),
      .SETTLE_CYCLES(SETTLE_CYCLES)
  ) dut (
      .clk(clk),
      .rst_n(rst_n),
      .cmp(cmp),
      .code(code),
      .done(done),
      .err(err),
      .cal_en(cal_en),
      .int_rst(int_rst)
  );

  always #(PERIOD / 2) clk = ~clk;

  // reference arithmetic
  function automatic int ref_quotient(input int count);
    int difference;
    difference = 16 * count - N0_16;
    return (2 * 1600 * KNOM_16 + difference) / (2 * difference);
  endfunction

  function automatic int ref_units(input int count);
    return (2 * C_MID_16 * ref_quotient(count) + 25600) / (2 * 25600);
  endfunction

  function automatic int ref_code(input int count);
    int units;
    units = ref_units(count);
    if (units < 36) return 0;
    if (units > 67) return 31;
    return units - 36;
  endfunction

  function automatic bit in_window(input int count);
    return count >= N_LO && count <= N_HI;
  endfunction

  // bookkeeping
  int passed = 0;
  int failed = 0;
  bit case_ok;
  int mismatches;

  function automatic bit known(input logic [8:0] value);
    return ^value !== 1'bx;
  endfunction

  task automatic report(input string name);
    if (case_ok) passed++;
    else begin
      failed++;
      $display("FAIL %s", name);
    end
  endtask

  task automatic miss(input string name, input string what);
    case_ok = 1'b0;
    mismatches++;
    if (mismatches <= 4) $display("  %s: %s at %0t", name, what, $time);
  endtask

  task automatic check_outputs(input string name, input int edge_index, input logic [4:0] exp_code,
                               input logic exp_done, input logic exp_err, input logic exp_cal_en,
                               input logic exp_int_rst);
    string what;
    if (!known({code, done, err, cal_en, int_rst})) begin
      what = $sformatf("unknown output code=%b done=%b err=%b cal_en=%b int_rst=%b after edge %0d",
                       code, done, err, cal_en, int_rst, edge_index);
      miss(name, what);
    end else if (code !== exp_code || done !== exp_done || err !== exp_err ||
                 cal_en !== exp_cal_en || int_rst !== exp_int_rst) begin
      what = $sformatf({"after edge %0d got code=%0d done=%b err=%b cal_en=%b int_rst=%b, ",
                        "expected code=%0d done=%b err=%b cal_en=%b int_rst=%b"},
                       edge_index, code, done, err, cal_en, int_rst,
                       exp_code, exp_done, exp_err, exp_cal_en, exp_int_rst);
      miss(name, what);
    end
  endtask

  // reset held for a few cycles, released away from the clock edge
  task automatic reset_engine(input string name, input logic cmp_level);
    cmp = cmp_level;
    @(negedge clk);
    rst_n = 1'b0;
    #1 check_outputs(name, 0, 5'd16, 1'b0, 1'b0, 1'b1, 1'b1);
    repeat (3) begin
      @(posedge clk);
      #1 check_outputs(name, 0, 5'd16, 1'b0, 1'b0, 1'b1, 1'b1);
    end
    @(negedge clk);
    #(PERIOD * 0.2) rst_n = 1'b1;
  endtask

  // Edges are numbered from the first rising edge after release. cmp rises
  // fraction of a period after edge rise_after; 0 holds it high from reset.
  task automatic run_sequence(input string name, input int rise_after, input real fraction,
                              input int last_edge, input int latch_edge, input int open_edge,
                              input logic exp_err, input logic [4:0] exp_code);
    for (int k = 1; k <= last_edge; k++) begin
      @(posedge clk);
      #1;
      if (k < latch_edge)
        check_outputs(name, k, 5'd16, 1'b0, 1'b0, 1'b1, k < open_edge);
      else check_outputs(name, k, exp_code, 1'b1, exp_err, 1'b0, 1'b0);
      if (k == rise_after) #(PERIOD * fraction - 1) cmp = 1'b1;
    end
  endtask

  task automatic run_count(input string name, input int count, input real fraction);
    int latch_edge;
    logic exp_err;
    logic [4:0] exp_code;
    exp_err = !in_window(count);
    exp_code = exp_err ? 5'd16 : 5'(ref_code(count));
    latch_edge = exp_err ? SETTLE_CYCLES + 2 + count
                         : SETTLE_CYCLES + 3 + count + DIVIDE_CYCLES;
    case_ok = 1'b1;
    mismatches = 0;
    reset_engine(name, 1'b0);
    run_sequence(name, SETTLE_CYCLES - 2 + count, fraction, latch_edge + HOLD_CYCLES, latch_edge,
                 SETTLE_CYCLES, exp_err, exp_code);
    report(name);
  endtask

  task automatic run_settle_fault(input string name, input int rise_after);
    case_ok = 1'b1;
    mismatches = 0;
    reset_engine(name, rise_after == 0);
    run_sequence(name, rise_after, 0.5, SETTLE_CYCLES + 1 + HOLD_CYCLES, SETTLE_CYCLES + 1,
                 SETTLE_CYCLES + 1, 1'b1, 5'd16);
    report(name);
  endtask

  task automatic run_timeout(input string name);
    case_ok = 1'b1;
    mismatches = 0;
    reset_engine(name, 1'b0);
    run_sequence(name, NEVER, 0.0, SETTLE_CYCLES + TIMEOUT + 1 + HOLD_CYCLES,
                 SETTLE_CYCLES + TIMEOUT + 1, SETTLE_CYCLES, 1'b1, 5'd16);
    report(name);
  endtask

  // reset asserted mid-cycle after abort_after, then a full calibration
  task automatic run_restart(input string name, input int abort_after, input int count);
    int latch_edge;
    latch_edge = SETTLE_CYCLES + 3 + count + DIVIDE_CYCLES;
    case_ok = 1'b1;
    mismatches = 0;
    reset_engine(name, 1'b0);
    run_sequence(name, SETTLE_CYCLES - 2 + count, 0.3, abort_after, latch_edge, SETTLE_CYCLES, 1'b0,
                 5'(ref_code(count)));
    #(PERIOD * 0.4) rst_n = 1'b0;
    #0.5 check_outputs(name, abort_after, 5'd16, 1'b0, 1'b0, 1'b1, 1'b1);
    reset_engine(name, 1'b0);
    run_sequence(name, SETTLE_CYCLES - 2 + count, 0.3, latch_edge + HOLD_CYCLES, latch_edge,
                 SETTLE_CYCLES, 1'b0, 5'(ref_code(count)));
    report(name);
  endtask

  // no unknown output from reset assertion on, sampled every quarter cycle
  task automatic run_reset_test(input string name);
    int latch_edge;
    latch_edge = SETTLE_CYCLES + 3 + 125 + DIVIDE_CYCLES;
    case_ok = 1'b1;
    mismatches = 0;
    #(PERIOD * 0.3) rst_n = 1'b0;
    for (int i = 0; i < 40; i++) begin
      #(PERIOD / 4);
      if (!known({code, done, err, cal_en, int_rst})) miss(name, "unknown output in reset");
    end
    @(negedge clk);
    #(PERIOD * 0.2) rst_n = 1'b1;
    fork
      begin
        #(PERIOD * (SETTLE_CYCLES - 2 + 125 - 0.2)) cmp = 1'b1;
      end
      begin
        for (int i = 0; i < 4 * (latch_edge + HOLD_CYCLES); i++) begin
          #(PERIOD / 4);
          if (!known({code, done, err, cal_en, int_rst})) miss(name, "unknown output after release");
        end
      end
    join
    if (code !== 5'(ref_code(125)) || done !== 1'b1 || err !== 1'b0) miss(name, "wrong result");
    report(name);
  endtask

  // the same code in real arithmetic, for the reference's own check
  function automatic int real_code(input int count);
    real units;
    int rounded;
    units = C_MID_16 / 16.0 * KNOM_16 / (16.0 * count - N0_16);
    rounded = $rtoi(units + 0.5);
    return rounded < 36 ? 0 : rounded > 67 ? 31 : rounded - 36;
  endfunction

  // reference self-check against the worked cases
  task automatic check_reference(input string name, input int count, input int exp_code);
    case_ok = ref_code(count) == exp_code;
    if (!case_ok)
      $display("  %s: reference gives code %0d for N = %0d, expected %0d", name, ref_code(count),
               count, exp_code);
    report(name);
  endtask

  int count_fast;
  int count_slow;
  real fraction;

  initial begin
    $display("divider cycles %0d", DIVIDE_CYCLES);

    run_reset_test("reset test");

    // reference against the worked cases (e = -20 % and +20 %)
    check_reference($sformatf("reference e = -20 %% (N %0d)", COUNT_SLOW), COUNT_SLOW, real_code(COUNT_SLOW));
    check_reference($sformatf("reference e = +20 %% (N %0d)", COUNT_FAST), COUNT_FAST, real_code(COUNT_FAST));
    check_reference("reference clamp at N_LO", N_LO, 31);
    check_reference("reference clamp at N_HI", N_HI, 0);

    // whole window
    for (int n = N_LO; n <= N_HI; n++) begin
      fraction = 0.05 + 0.9 * ((n * 37) % 100) / 100.0;
      run_count($sformatf("count %0d (code %0d)", n, ref_code(n)), n, fraction);
    end

    // window ends and one past each
    run_count("window low end", N_LO, 0.9);
    run_count("below window by one", N_LO - 1, 0.9);
    run_count("window high end", N_HI, 0.1);
    run_count("above window by one", N_HI + 1, 0.1);

    // last counts before the bank clamps
    count_fast = N_LO;
    while (count_fast < N_HI && ref_code(count_fast + 1) == 31) count_fast++;
    count_slow = N_HI;
    while (count_slow > N_LO && ref_code(count_slow - 1) == 0) count_slow--;
    run_count($sformatf("clamped code 31 (N %0d)", count_fast), count_fast, 0.5);
    run_count($sformatf("unclamped code 30 (N %0d)", count_fast + 1), count_fast + 1, 0.5);
    run_count($sformatf("clamped code 0 (N %0d)", count_slow), count_slow, 0.5);
    run_count($sformatf("unclamped code 1 (N %0d)", count_slow - 1), count_slow - 1, 0.5);

    // worked cases
    run_count($sformatf("e = -20 %% (N %0d)", COUNT_SLOW), COUNT_SLOW, 0.5);
    run_count($sformatf("e = +20 %% (N %0d)", COUNT_FAST), COUNT_FAST, 0.5);

    // error paths
    run_settle_fault("cmp high from reset", 0);
    run_settle_fault("cmp rises during settle", SETTLE_CYCLES - 5);
    run_settle_fault("cmp rises before the last settle sample", SETTLE_CYCLES - 2);
    run_count("early trip (N 1)", 1, 0.5);
    run_count("below window (N 40)", 40, 0.5);
    run_count("above window (N 254)", 254, 0.5);
    run_count("trip at the timeout (N 255)", 255, 0.5);
    run_timeout("timeout, cmp never rises");
    run_restart("second reset during count", SETTLE_CYCLES + 40, 125);
    run_restart("second reset during divide", SETTLE_CYCLES + 2 + 125 + 5, 125);

    $display("%0d passed, %0d failed", passed, failed);
    $display("failures = %0d", failed);
    $finish;
  end

endmodule
