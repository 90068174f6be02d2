// Self-checking bench of the search, its comparator from the channel model.
//
// benches/sar_bench.py writes the table: for each case the replica's answer at every code, and the
// model's result and trial codes. The bench runs every case from cal_en rising and checks the trial code
// at each strobe, the result, the time to done and the result's hold; then aborts at every bit, cal_en
// held through reset and rst_n in the middle of a search. Each failure prints one line.

`timescale 1ns / 1ps

module sar_bench;

  localparam int MAX_CASES = 4096;
  localparam int CYCLE_LIMIT = 64;  // cal_en rising to done
  localparam int WATCHDOG = 100;  // cycles before a search counts as hung
  localparam int LATCH_NS = 20;  // comparator decision after the strobe
  localparam logic [5:0] RESET_CODE = 6'd32;

  // One case a line: answers at codes 63..0, result, trial codes of bits 5..0 (a byte each)
  logic [119:0] cases[MAX_CASES];
  int case_count = 0;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic cal_en = 1'b0;
  logic cmp = 1'b0;
  logic [5:0] code;
  logic rst, integrate, chop, sample, strobe, done;

  sar dut (
      .clk(clk),
      .rst_n(rst_n),
      .cal_en(cal_en),
      .cmp(cmp),
      .code(code),
      .rst(rst),
      .integrate(integrate),
      .chop(chop),
      .sample(sample),
      .strobe(strobe),
      .done(done)
  );

  always #250 clk = ~clk;

  int failures = 0;
  int current = -1;  // case on the comparator
  string scenario = "setup";

  task automatic fail(input string what);
    failures++;
    $display("FAIL case %0d, %s, at %0d ns: %s (code %0d, done %b)", current, scenario, $time, what, code,
             done);
  endtask

  function automatic logic answer(input int index, input logic [5:0] at);
    return cases[index][56+at];
  endfunction

  function automatic logic [5:0] expected_result(input int index);
    return cases[index][53:48];
  endfunction

  function automatic logic [5:0] expected_trial(input int index, input int order);
    return cases[index][45-8*order-:6];
  endfunction

  // Comparator: the latch's answer at the code the DAC shows, valid while strobe is high; between
  // strobes the bench drives its complement, so a decision read outside the strobe shows
  logic [5:0] trials[6];
  int strobes = 0;

  always @(posedge strobe) begin
    if (strobes < 6) trials[strobes] = code;
    strobes++;
    if (current >= 0 && !$isunknown(code)) begin
      #(LATCH_NS) cmp = answer(current, code);
    end
  end
  always @(negedge strobe) cmp = ~cmp;

  // Outputs a quarter cycle after each rising edge, newest first: {rst, integrate, chop, sample}
  logic [3:0] phases[10];
  logic [5:0] previous_code = RESET_CODE;

  always @(posedge clk) begin
    #125;
    for (int k = 9; k > 0; k--) phases[k] = phases[k-1];
    phases[0] = {rst, integrate, chop, sample};
    if (rst_n && !rst && code !== previous_code) fail("the DAC code moved while the replica integrated");
    previous_code = code;
  end

  // Each strobe ends one bit: clear 2 cycles, integrate 3, hold at the chop, integrate 3 chopped, decide
  always @(posedge strobe) begin
    logic ok;
    ok = phases[9][3] && phases[8][3] && !phases[9][2] && !phases[8][2] && !phases[9][0] && !phases[8][0];
    for (int k = 7; k >= 5; k--) ok &= phases[k] === 4'b0100;
    ok &= phases[4] === 4'b0010;
    for (int k = 3; k >= 1; k--) ok &= phases[k] === 4'b0110;
    ok &= !phases[0][3] && !phases[0][2] && phases[0][0];
    if (ok !== 1'b1) fail("phases of the bit before this strobe");
  end

  // Between searches the DAC keeps the last complete result, with no glitch
  logic idle = 1'b0;
  logic [5:0] last_result = RESET_CODE;
  logic aborting = 1'b0;

  always @(code) if (idle && code !== last_result) fail($sformatf("the idle DAC moved to %0d", code));
  always @(posedge done) if (aborting) fail("done rose in an aborted search");

  // Checks a nanosecond after the calling edge, past the strobe's own falling-edge register
  task automatic idle_outputs(input string what);
    #1;
    if (done !== 1'b0 || code !== last_result || rst !== 1'b1 || integrate !== 1'b0 || sample !== 1'b0 ||
        strobe !== 1'b0)
      fail($sformatf("%s: done low, the last result %0d on the DAC, replica reset", what, last_result));
  endtask

  task automatic reset_outputs(input string what);
    #1;
    if (code !== RESET_CODE || rst !== 1'b1 || done !== 1'b0 || integrate !== 1'b0 || sample !== 1'b0 ||
        strobe !== 1'b0)
      fail($sformatf("%s: code 32, rst on, done low", what));
  endtask

  // cal_en rising on a case
  task automatic start(input int index, input string what);
    current = index;
    scenario = what;
    @(negedge clk);
    idle = 1'b0;
    strobes = 0;
    cal_en = 1'b1;
  endtask

  // Wait for done and check the trial codes, the result and the time; cal_en stays high
  task automatic finish();
    int cycles = 0;
    logic [5:0] result = expected_result(current);
    while (done !== 1'b1 && cycles < WATCHDOG) begin
      @(negedge clk);
      cycles++;
    end
    if (done !== 1'b1) begin
      fail($sformatf("no done within %0d cycles", WATCHDOG));
      return;
    end
    if (cycles > CYCLE_LIMIT) fail($sformatf("done after %0d cycles, over %0d", cycles, CYCLE_LIMIT));
    if (strobes != 6) fail($sformatf("%0d strobes before done", strobes));
    for (int order = 0; order < 6 && order < strobes; order++)
      if (trials[order] !== expected_trial(current, order))
        fail($sformatf("trial %0d was code %0d, the model's %0d", order, trials[order],
                       expected_trial(current, order)));
    if (code !== result) fail($sformatf("result %0d, the model's %0d", code, result));
    repeat (3) begin
      @(negedge clk);
      if (done !== 1'b1 || code !== result) fail("done and the result hold while cal_en is high");
    end
    if (strobes != 6) fail("a strobe after done");
    last_result = result;
  endtask

  // cal_en falls after a result: done falls, the result stays
  task automatic stop();
    @(negedge clk);
    cal_en = 1'b0;
    repeat (3) @(negedge clk);
    idle_outputs("after cal_en fell");
    idle = 1'b1;
  endtask

  task automatic run(input int index, input string what);
    start(index, what);
    finish();
    stop();
  endtask

  // rst_n low for four cycles away from the clock edges; cal_en kept or lowered during it
  task automatic reset_pulse(input bit keep_cal);
    @(posedge clk);
    #100;
    idle = 1'b0;
    rst_n = 1'b0;
    reset_outputs("at rst_n falling");
    if (!keep_cal) cal_en = 1'b0;
    repeat (4) begin
      @(negedge clk);
      reset_outputs("while rst_n is low");
    end
    @(posedge clk);
    #100;
    last_result = RESET_CODE;
    strobes = 0;
    rst_n = 1'b1;
  endtask

  string path;
  int scenarios = 0;
  int index, into;

  initial begin
    if (!$value$plusargs("cases=%s", path) || !$value$plusargs("count=%d", case_count))
      $fatal(1, "usage: +cases=FILE +count=N");
    if (case_count < 1 || case_count > MAX_CASES) $fatal(1, "count %0d out of 1 to %0d", case_count, MAX_CASES);
    $readmemh(path, cases, 0, case_count - 1);
    for (index = 0; index < case_count; index++)
      if ($isunknown(cases[index])) $fatal(1, "case %0d missing from %s", index, path);

    for (int k = 0; k < 10; k++) phases[k] = 4'b1000;
    #100 rst_n = 1'b0;
    #1000 rst_n = 1'b1;
    reset_outputs("after the first reset");
    idle = 1'b1;

    // Every case in turn, each search a re-run after the last one's done
    for (index = 0; index < case_count; index++) run(index, "search");

    // Re-run the same case after done, without reset
    for (index = 0; index < case_count; index += 37) begin
      run(index, "first of two");
      run(index, "re-run after done");
      scenarios++;
    end

    // Abort at every bit, at four points of it: clear, first half, hold, second half (ten cycles a bit
    // from the third after cal_en rising); then the same case in full
    for (int abort_bit = 5; abort_bit >= 0; abort_bit--) begin
      for (int point = 0; point < 4; point++) begin
        index = (abort_bit * 4 + point) * 23 % case_count;
        into = point == 0 ? 0 : point == 1 ? 3 : point == 2 ? 5 : 7;
        start(index, $sformatf("abort at bit %0d, cycle %0d of it", abort_bit, into));
        aborting = 1'b1;
        repeat (2 + 10 * (5 - abort_bit) + into) @(negedge clk);
        cal_en = 1'b0;
        repeat (3) @(negedge clk);
        idle_outputs("after the abort");
        idle = 1'b1;
        repeat (8) @(negedge clk);
        idle_outputs("eight cycles later");
        aborting = 1'b0;
        run(index, "search after the abort");
        scenarios++;
      end
    end

    // cal_en held high through reset: the search runs once after release
    for (index = 5; index < case_count; index += case_count / 3 + 1) begin
      start(index, "before a reset held through cal_en");
      finish();
      scenario = "cal_en held high through reset";
      reset_pulse(1'b1);
      finish();
      stop();
      scenarios++;
    end

    // rst_n in the middle of each bit: with cal_en kept high a new search follows its release; with
    // cal_en lowered, the DAC stays at code 32, also through an abort after it
    for (int reset_bit = 5; reset_bit >= 0; reset_bit--) begin
      for (int keep = 0; keep < 2; keep++) begin
        index = (reset_bit * 2 + keep) * 31 % case_count;
        start(index, $sformatf("rst_n at bit %0d, cal_en %s", reset_bit, keep ? "kept" : "lowered"));
        repeat (2 + 10 * (5 - reset_bit) + 4) @(negedge clk);
        reset_pulse(keep[0]);
        if (keep) begin
          finish();
          stop();
        end else begin
          repeat (3) @(negedge clk);
          idle_outputs("after release with cal_en low");
          idle = 1'b1;
          repeat (8) @(negedge clk);
          start(index, "abort after a reset");
          aborting = 1'b1;
          repeat (20) @(negedge clk);
          cal_en = 1'b0;
          repeat (3) @(negedge clk);
          idle_outputs("abort after a reset keeps code 32");
          idle = 1'b1;
          aborting = 1'b0;
          run(index, "search after a reset");
        end
        scenarios++;
      end
    end

    $display("checked %0d cases", case_count);
    $display("checked %0d scenarios", scenarios);
    $display("failures = %0d", failures);
    $finish;
  end

  // A hung bench prints no count
  initial begin
    #(64'd500 * 200 * (MAX_CASES + 200));
    $fatal(1, "the bench ran over its time");
  end

endmodule
