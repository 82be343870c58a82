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
  localparam int COUNT_NOMINAL = 125;
  localparam int TIMEOUT = 255;
  localparam int HOLD_CYCLES = 20;
  localparam int GATED_CYCLES = 300;
  localparam logic [4:0] RESET_CODE = 5'd16;

  // divider length follows the largest quotient in the window
  localparam int D_LO = 16 * N_LO - N0_16;
  localparam int DIVIDE_CYCLES = $clog2((2 * 1600 * KNOM_16 + D_LO) / (2 * D_LO) + 1);

  // vector rows, trips from FIRST_COUNT to TIMEOUT and NO_TRIP for a comparator that never rises
  localparam int FIRST_COUNT = 1;
  localparam int NO_TRIP = TIMEOUT + 1;
  localparam int MAX_LINES = 4 * NO_TRIP;
  localparam int NEVER = -1;

  // the engine's state encoding, in the order of its enum
  localparam logic [2:0] SETTLE = 3'd0;
  localparam logic [2:0] COUNT = 3'd1;
  localparam logic [2:0] CHECK = 3'd2;
  localparam logic [2:0] DIVIDE = 3'd3;
  localparam logic [2:0] ROUND = 3'd4;
  localparam logic [2:0] LATCH = 3'd5;
  localparam logic [2:0] HOLD = 3'd6;

  // A full run takes about 52,000 cycles. The watchdog ends a run that is still
  // going after WATCHDOG_CYCLES with a failure, so a stuck bench never reads as clean.
  localparam int WATCHDOG_CYCLES = 400000;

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

  // bookkeeping
  int checks = 0;
  int failures = 0;
  int passed = 0;
  int failed = 0;
  int vector_cases = 0;
  bit case_ok;
  int mismatches;

  // unknowns are found by reduction, because Icarus 13 returns 1 from $isunknown of a concatenation of wires
  function automatic bit unknown(input logic [127:0] value);
    return ^value === 1'bx;
  endfunction

  task automatic begin_case();
    case_ok = 1'b1;
    mismatches = 0;
  endtask

  task automatic report(input string name);
    if (case_ok) passed++;
    else begin
      failed++;
      $display("FAIL %s", name);
    end
  endtask

  task automatic miss(input string name, input string what);
    case_ok = 1'b0;
    failures++;
    mismatches++;
    if (mismatches <= 4) $display("  %s: %s at %0t", name, what, $time);
  endtask

  task automatic check_outputs(input string name, input int edge_index, input logic [4:0] exp_code,
                               input logic exp_done, input logic exp_err, input logic exp_cal_en,
                               input logic exp_int_rst);
    string what;
    checks++;
    if (unknown({code, done, err, cal_en, int_rst})) begin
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

  task automatic check_reset_values(input string name, input int edge_index);
    check_outputs(name, edge_index, RESET_CODE, 1'b0, 1'b0, 1'b1, 1'b1);
  endtask

  task automatic check_state(input string name, input logic [2:0] target, input string target_name);
    checks++;
    if (dut.state !== target)
      miss(name, $sformatf("engine in state %0d, not %s, when reset was asserted", dut.state, target_name));
  endtask

  // model vectors
  logic [4:0] vector_code[FIRST_COUNT:NO_TRIP];
  logic vector_err[FIRST_COUNT:NO_TRIP];
  bit vector_loaded[FIRST_COUNT:NO_TRIP];
  int file_faults = 0;

  task automatic file_fault(input string what);
    failures++;
    file_faults++;
    if (file_faults <= 8) $display("FAIL vectors: %s", what);
  endtask

  task automatic store_vector(input int line_number, input integer index, input integer code_value,
                              input integer err_value);
    if (unknown({index, code_value, err_value}) || index < FIRST_COUNT || index > NO_TRIP ||
        code_value < 0 || code_value > 31 || err_value < 0 || err_value > 1)
      file_fault($sformatf("line %0d holds a value out of range", line_number));
    else if (vector_loaded[index]) file_fault($sformatf("line %0d repeats a row", line_number));
    else begin
      vector_code[index] = 5'(code_value);
      vector_err[index] = err_value[0];
      vector_loaded[index] = 1'b1;
    end
  endtask

  task automatic load_vectors();
    string path, line, kind, extra;
    int fd, items, line_number, rows;
    integer index, code_value, err_value;
    integer header[6];
    bit have_header, at_end;

    have_header = 1'b0;
    at_end = 1'b0;
    if (!$value$plusargs("vectors=%s", path)) begin
      file_fault("no +vectors=FILE given");
      return;
    end
    fd = $fopen(path, "r");
    if (fd == 0) begin
      file_fault($sformatf("cannot open %s", path));
      return;
    end

    for (line_number = 1; line_number <= MAX_LINES && !at_end; line_number++) begin
      if ($fgets(line, fd) == 0) at_end = 1'b1;
      else if (line.substr(0, 0) != "#") begin
        kind = "";
        extra = "";
        items = $sscanf(line, "%s", kind);
        if (kind == "engine") begin
          items = $sscanf(line, "%s %d %d %d %d %d %d %s", kind, header[0], header[1], header[2],
                          header[3], header[4], header[5], extra);
          if (items != 7 || have_header) file_fault($sformatf("line %0d: bad engine line", line_number));
          else have_header = 1'b1;
        end else if (kind == "trip") begin
          items = $sscanf(line, "%s %d %d %d %s", kind, index, code_value, err_value, extra);
          if (items != 4 || index == NO_TRIP) file_fault($sformatf("line %0d: bad trip line", line_number));
          else store_vector(line_number, index, code_value, err_value);
        end else if (kind == "timeout") begin
          items = $sscanf(line, "%s %d %d %s", kind, code_value, err_value, extra);
          if (items != 3) file_fault($sformatf("line %0d: bad timeout line", line_number));
          else store_vector(line_number, NO_TRIP, code_value, err_value);
        end else file_fault($sformatf("line %0d not understood", line_number));
      end
    end
    $fclose(fd);
    if (!at_end) file_fault($sformatf("no end of file within %0d lines", MAX_LINES));

    // stale vectors from other constants
    if (!have_header) file_fault("no engine line");
    else if (header[0] !== N0_16 || header[1] !== KNOM_16 || header[2] !== C_MID_16 ||
             header[3] !== N_LO || header[4] !== N_HI || header[5] !== TIMEOUT)
      file_fault($sformatf("made for N0_16 %0d KNOM_16 %0d C_MID_16 %0d N_LO %0d N_HI %0d timeout %0d",
                           header[0], header[1], header[2], header[3], header[4], header[5]));

    rows = 0;
    for (int i = FIRST_COUNT; i <= NO_TRIP; i++) rows += vector_loaded[i];
    if (rows != NO_TRIP - FIRST_COUNT + 1)
      file_fault($sformatf("%0d of %0d rows read", rows, NO_TRIP - FIRST_COUNT + 1));
    $display("vectors: %0d rows from %s", rows, path);
  endtask

  function automatic string count_label(input int count);
    if (count == NO_TRIP) return "the timeout";
    return $sformatf("count %0d", count);
  endfunction

  function automatic string result_label(input int count);
    if (!vector_loaded[count]) return "no vector";
    if (vector_err[count]) return "error";
    return $sformatf("code %0d", vector_code[count]);
  endfunction

  function automatic logic [4:0] vector_code_at(input int count);
    return vector_loaded[count] ? vector_code[count] : 5'bx;
  endfunction

  // expected result and edges of a trip at count, or of NO_TRIP
  task automatic expect_count(input string name, input int count, output bit found, output logic [4:0] exp_code,
                              output logic exp_err, output int rise_after, output int latch_edge);
    found = count >= FIRST_COUNT && count <= NO_TRIP;
    if (found) found = vector_loaded[count];
    if (!found) begin
      miss(name, $sformatf("no vector for %s", count_label(count)));
      return;
    end
    exp_code = vector_code[count];
    exp_err = vector_err[count];
    if (count == NO_TRIP) begin
      rise_after = NEVER;
      latch_edge = SETTLE_CYCLES + TIMEOUT + 1;
    end else begin
      rise_after = SETTLE_CYCLES - 2 + count;
      latch_edge = exp_err ? SETTLE_CYCLES + 2 + count : SETTLE_CYCLES + 3 + count + DIVIDE_CYCLES;
    end
  endtask

  // reset held for a few cycles, released away from the clock edge
  task automatic reset_engine(input string name, input logic cmp_level);
    cmp = cmp_level;
    @(negedge clk);
    rst_n = 1'b0;
    #1 check_reset_values(name, 0);
    repeat (3) begin
      @(posedge clk);
      #1 check_reset_values(name, 0);
    end
    @(negedge clk);
    #(PERIOD * 0.2) rst_n = 1'b1;
  endtask

  // Edges are numbered from the first rising edge after release. cmp rises a
  // fraction of a period after edge rise_after (0 holds it high from reset) and
  // falls half a period after edge fall_after.
  task automatic run_sequence(input string name, input int rise_after, input real fraction,
                              input int fall_after, input int last_edge, input int latch_edge,
                              input int open_edge, input logic exp_err, input logic [4:0] exp_code);
    for (int k = 1; k <= last_edge; k++) begin
      @(posedge clk);
      #1;
      if (k < latch_edge) check_outputs(name, k, RESET_CODE, 1'b0, 1'b0, 1'b1, k < open_edge);
      else check_outputs(name, k, exp_code, 1'b1, exp_err, 1'b0, 1'b0);
      if (k == fall_after) #(PERIOD / 2 - 1) cmp = 1'b0;
      else if (k == rise_after) #(PERIOD * fraction - 1) cmp = 1'b1;
    end
  endtask

  // one run to the result of a count's vector, with cmp high from reset if asked, rising at fraction of a cycle
  // after its edge and falling again after edge fall_after
  task automatic run_vector(input string name, input int count, input bit cmp_at_reset, input real fraction,
                            input int fall_after);
    bit found;
    logic [4:0] exp_code;
    logic exp_err;
    int rise_after, latch_edge;
    begin_case();
    expect_count(name, count, found, exp_code, exp_err, rise_after, latch_edge);
    if (found) begin
      reset_engine(name, cmp_at_reset);
      run_sequence(name, rise_after, fraction, fall_after, latch_edge + HOLD_CYCLES, latch_edge, SETTLE_CYCLES,
                   exp_err, exp_code);
    end
    report(name);
  endtask

  task automatic run_count(input string name, input int count, input real fraction);
    vector_cases++;
    run_vector(name, count, 1'b0, fraction, NEVER);
  endtask

  // cmp high at the last settle sample ends the run before the count
  task automatic run_settle_fault(input string name, input int rise_after);
    begin_case();
    reset_engine(name, rise_after == 0);
    run_sequence(name, rise_after, 0.5, NEVER, SETTLE_CYCLES + 1 + HOLD_CYCLES, SETTLE_CYCLES + 1,
                 SETTLE_CYCLES + 1, 1'b1, RESET_CODE);
    report(name);
  endtask

  // Reset is asserted mid-cycle after edge abort_after of a first run, where the
  // engine must be in state target. The outputs must take their reset values at
  // once, and a second run at count must then give its vector's result.
  task automatic run_reset_in(input string name, input logic [2:0] target, input string target_name,
                              input int first_count, input bit settle_fault, input int abort_after,
                              input int count);
    bit found, first_found;
    logic [4:0] exp_code, first_code;
    logic exp_err, first_err;
    int rise_after, latch_edge, first_rise, first_latch, first_open;
    begin_case();
    if (settle_fault) begin
      first_found = 1'b1;
      first_code = RESET_CODE;
      first_err = 1'b1;
      first_rise = 0;
      first_latch = SETTLE_CYCLES + 1;
      first_open = SETTLE_CYCLES + 1;
    end else begin
      expect_count(name, first_count, first_found, first_code, first_err, first_rise, first_latch);
      first_open = SETTLE_CYCLES;
    end
    expect_count(name, count, found, exp_code, exp_err, rise_after, latch_edge);
    if (found && first_found) begin
      reset_engine(name, settle_fault);
      run_sequence(name, first_rise, 0.3, NEVER, abort_after, first_latch, first_open, first_err, first_code);
      #(PERIOD * 0.4);
      check_state(name, target, target_name);
      rst_n = 1'b0;
      #0.5 check_reset_values(name, abort_after);
      reset_engine(name, 1'b0);
      run_sequence(name, rise_after, 0.3, NEVER, latch_edge + HOLD_CYCLES, latch_edge, SETTLE_CYCLES, exp_err,
                   exp_code);
    end
    report(name);
  endtask

  // every register of the engine
  function automatic logic [127:0] engine_registers();
    return 128'({dut.state, dut.fault, dut.settle_count, dut.count, dut.step, dut.divisor, dut.remainder,
                 dut.quotient, dut.code_value, dut.cmp_sync, code, done, err, cal_en, int_rst});
  endfunction

  int gated_edges = 0;
  always @(posedge dut.clk_gated) gated_edges++;

  // Once done, cmp toggles every cycle for GATED_CYCLES, which would move cmp_sync on a running clock. The gated
  // clock must stay low and no register may move, and a reset must then start a new calibration at next_count.
  task automatic run_gated(input string name, input int count, input int next_count);
    bit found, next_found;
    logic [4:0] exp_code, next_code;
    logic exp_err, next_err;
    int rise_after, latch_edge, next_rise, next_latch, edges;
    logic [127:0] held;
    begin_case();
    expect_count(name, count, found, exp_code, exp_err, rise_after, latch_edge);
    expect_count(name, next_count, next_found, next_code, next_err, next_rise, next_latch);
    if (found && next_found) begin
      reset_engine(name, 1'b0);
      run_sequence(name, rise_after, 0.5, NEVER, latch_edge, latch_edge, SETTLE_CYCLES, exp_err, exp_code);
      held = engine_registers();
      edges = gated_edges;
      for (int k = 1; k <= GATED_CYCLES; k++) begin
        #(PERIOD * 0.3) cmp = ~cmp;
        @(posedge clk);
        #1 check_outputs(name, latch_edge + k, exp_code, 1'b1, exp_err, 1'b0, 1'b0);
        checks++;
        if (engine_registers() !== held)
          miss(name, $sformatf("registers moved %0d cycles after done", k));
        checks++;
        if (dut.clk_enable !== 1'b0 || dut.clk_gated !== 1'b0)
          miss(name, $sformatf("gate enable %b and gated clock %b with clk high %0d cycles after done",
                               dut.clk_enable, dut.clk_gated, k));
      end
      checks++;
      if (gated_edges != edges)
        miss(name, $sformatf("%0d gated clock edges in %0d cycles after done", gated_edges - edges,
                             GATED_CYCLES));
      reset_engine(name, 1'b0);
      edges = gated_edges;
      run_sequence(name, next_rise, 0.5, NEVER, next_latch + HOLD_CYCLES, next_latch, SETTLE_CYCLES, next_err,
                   next_code);
      checks++;
      if (gated_edges - edges != next_latch)
        miss(name, $sformatf("%0d gated clock edges up to the latch edge %0d", gated_edges - edges,
                             next_latch));
    end
    report(name);
  endtask

  // no unknown output from reset assertion on, sampled every quarter cycle
  task automatic run_reset_test(input string name, input int count);
    bit found;
    logic [4:0] exp_code;
    logic exp_err;
    int rise_after, latch_edge;
    begin_case();
    expect_count(name, count, found, exp_code, exp_err, rise_after, latch_edge);
    #(PERIOD * 0.3) rst_n = 1'b0;
    for (int i = 0; i < 40; i++) begin
      #(PERIOD / 4);
      checks++;
      if (unknown({code, done, err, cal_en, int_rst})) miss(name, "unknown output in reset");
    end
    @(negedge clk);
    #(PERIOD * 0.2) rst_n = 1'b1;
    if (found) begin
      fork
        begin
          #(PERIOD * (rise_after - 0.2)) cmp = 1'b1;
        end
        begin
          for (int i = 0; i < 4 * (latch_edge + HOLD_CYCLES); i++) begin
            #(PERIOD / 4);
            checks++;
            if (unknown({code, done, err, cal_en, int_rst})) miss(name, "unknown output after release");
          end
        end
      join
      checks++;
      if (code !== exp_code || done !== 1'b1 || err !== exp_err) miss(name, "wrong result");
    end
    report(name);
  endtask

  // the same code in real arithmetic, for the vectors' own check
  function automatic int real_code(input int count);
    real units;
    int rounded;
    units = C_MID_16 / 16.0 * KNOM_16 / (16.0 * count - N0_16);
    rounded = $rtoi(units + 0.5);
    return rounded < 36 ? 0 : rounded > 67 ? 31 : rounded - 36;
  endfunction

  task automatic check_vector(input string name, input int count, input int exp_code);
    begin_case();
    checks++;
    if (vector_code_at(count) !== 5'(exp_code))
      miss(name, $sformatf("vector gives code %0d for N = %0d, expected %0d", vector_code_at(count), count,
                           exp_code));
    report(name);
  endtask

  initial begin
    repeat (WATCHDOG_CYCLES) @(posedge clk);
    miss("watchdog", $sformatf("run still going after %0d cycles", WATCHDOG_CYCLES));
    $display("FAIL watchdog");
    $display("%0d cases passed, %0d failed; %0d checks, %0d failed", passed, failed + 1, checks, failures);
    $display("failures = %0d", failures);
    $finish;
  end

  int count_fast;
  int count_slow;
  real fraction;

  initial begin
    $display("divider cycles %0d", DIVIDE_CYCLES);
    load_vectors();

    run_reset_test("reset test", COUNT_NOMINAL);

    // vectors against the worked cases (e = -20 % and +20 %) and the clamps
    check_vector($sformatf("vector e = -20 %% (N %0d)", COUNT_SLOW), COUNT_SLOW, real_code(COUNT_SLOW));
    check_vector($sformatf("vector e = +20 %% (N %0d)", COUNT_FAST), COUNT_FAST, real_code(COUNT_FAST));
    check_vector("vector clamp at N_LO", N_LO, 31);
    check_vector("vector clamp at N_HI", N_HI, 0);

    // every count the engine can end with, and the timeout
    for (int n = FIRST_COUNT; n <= TIMEOUT; n++) begin
      fraction = 0.05 + 0.9 * ((n * 37) % 100) / 100.0;
      run_count($sformatf("%s (%s)", count_label(n), result_label(n)), n, fraction);
    end
    run_count("timeout, cmp never rises", NO_TRIP, 0.0);

    // window ends and one past each, with cmp near either clock edge
    run_count("window low end", N_LO, 0.9);
    run_count("below window by one", N_LO - 1, 0.9);
    run_count("window high end", N_HI, 0.1);
    run_count("above window by one", N_HI + 1, 0.1);

    // last counts before the bank clamps
    count_fast = N_LO;
    while (count_fast < N_HI && vector_code_at(count_fast + 1) === 5'd31) count_fast++;
    count_slow = N_HI;
    while (count_slow > N_LO && vector_code_at(count_slow - 1) === 5'd0) count_slow--;
    run_count($sformatf("clamped code 31 (N %0d)", count_fast), count_fast, 0.5);
    run_count($sformatf("unclamped code 30 (N %0d)", count_fast + 1), count_fast + 1, 0.5);
    run_count($sformatf("clamped code 0 (N %0d)", count_slow), count_slow, 0.5);
    run_count($sformatf("unclamped code 1 (N %0d)", count_slow - 1), count_slow - 1, 0.5);

    // worked cases
    run_count($sformatf("e = -20 %% (N %0d)", COUNT_SLOW), COUNT_SLOW, 0.5);
    run_count($sformatf("e = +20 %% (N %0d)", COUNT_FAST), COUNT_FAST, 0.5);

    // error paths and cmp after the trip
    run_settle_fault("cmp high from reset", 0);
    run_settle_fault("cmp rises during settle", SETTLE_CYCLES - 5);
    run_settle_fault("cmp rises before the last settle sample", SETTLE_CYCLES - 2);
    run_vector("cmp high from reset, low before the last settle sample", COUNT_NOMINAL, 1'b1, 0.5,
               SETTLE_CYCLES - 3);
    // cmp falls again after the trip, which the engine must ignore
    run_vector("cmp falls during the divide", COUNT_NOMINAL, 1'b0, 0.5, SETTLE_CYCLES + COUNT_NOMINAL + 3);
    run_vector("cmp falls in hold", COUNT_NOMINAL, 1'b0, 0.5, SETTLE_CYCLES + COUNT_NOMINAL + DIVIDE_CYCLES + 5);

    // reset in every state, then a full calibration
    run_reset_in("reset in SETTLE", SETTLE, "SETTLE", COUNT_NOMINAL, 1'b0, 5, COUNT_NOMINAL);
    run_reset_in("reset in COUNT", COUNT, "COUNT", COUNT_NOMINAL, 1'b0, SETTLE_CYCLES + 40, COUNT_NOMINAL);
    run_reset_in("reset in CHECK", CHECK, "CHECK", COUNT_NOMINAL, 1'b0, SETTLE_CYCLES + COUNT_NOMINAL,
                 COUNT_FAST);
    run_reset_in("reset in DIVIDE", DIVIDE, "DIVIDE", COUNT_NOMINAL, 1'b0, SETTLE_CYCLES + COUNT_NOMINAL + 5,
                 COUNT_SLOW);
    run_reset_in("reset in ROUND", ROUND, "ROUND", COUNT_NOMINAL, 1'b0,
                 SETTLE_CYCLES + COUNT_NOMINAL + 1 + DIVIDE_CYCLES, COUNT_FAST);
    run_reset_in("reset in LATCH", LATCH, "LATCH", COUNT_NOMINAL, 1'b0,
                 SETTLE_CYCLES + COUNT_NOMINAL + 2 + DIVIDE_CYCLES, COUNT_SLOW);
    run_reset_in("reset in HOLD", HOLD, "HOLD", COUNT_NOMINAL, 1'b0,
                 SETTLE_CYCLES + COUNT_NOMINAL + 3 + DIVIDE_CYCLES + 5, COUNT_FAST);
    run_reset_in("reset in LATCH after a settle fault", LATCH, "LATCH", 0, 1'b1, SETTLE_CYCLES, COUNT_NOMINAL);
    run_reset_in("reset in LATCH after a window fault", LATCH, "LATCH", N_LO - 1, 1'b0, SETTLE_CYCLES + N_LO,
                 COUNT_NOMINAL);
    run_reset_in("reset in HOLD after a timeout", HOLD, "HOLD", NO_TRIP, 1'b0, SETTLE_CYCLES + TIMEOUT + 6,
                 COUNT_NOMINAL);

    // clock held after done, then a new calibration
    run_gated("gate after a calibration", COUNT_NOMINAL, COUNT_FAST);
    run_gated("gate after a window fault", N_LO - 1, COUNT_SLOW);
    run_gated("gate after a timeout", NO_TRIP, COUNT_NOMINAL);

    // every count and the timeout ran against a vector
    checks++;
    if (vector_cases < NO_TRIP - FIRST_COUNT + 1) begin
      failures++;
      $display("FAIL only %0d of %0d counts ran", vector_cases, NO_TRIP - FIRST_COUNT + 1);
    end

    $display("%0d cases passed, %0d failed; %0d checks, %0d failed", passed, failed, checks, failures);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
