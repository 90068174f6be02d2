// Directed cases of the calibration search: search, re-run after done, abort at each bit, cal_en held
// through reset, and the timing of sample and strobe against integrate. The replica and comparator are a
// threshold on the code.

`timescale 1ns / 1ps

module sar_tb;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic cal_en = 1'b0;
  logic [5:0] target = 6'd20;
  logic [5:0] code;
  logic rst, integrate, chop, sample, strobe, done;
  int failures = 0;

  // The replica crosses its threshold when the trial Gm exceeds the target's
  wire cmp = code > target;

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

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL at %0t: %s (code %0d done %b)", $time, what, code, done);
    end
  endtask

  // One calibration from cal_en rising; returns the cycles to done
  task automatic calibrate(input logic [5:0] goal, output int cycles);
    target = goal;
    @(negedge clk);
    cal_en = 1'b1;
    cycles = 0;
    while (!done && cycles < 100) begin
      @(negedge clk);
      cycles++;
    end
  endtask

  // Phase pattern of one bit, checked a quarter cycle after each clock edge once its CLEAR is seen:
  // (k, 0) is the first half of cycle k, (k, 1) the second half
  task automatic check_bit_phases(input realtime start);
    for (int k = 0; k < 10; k++) begin
      for (int half = 0; half < 2; half++) begin
        if (start + 250 * (2 * k + half) + 125 < $realtime) continue;
        #(start + 250 * (2 * k + half) + 125 - $realtime);
        if (k < 2) check(rst && !integrate && !sample && !strobe, "clear phase");
        else if (k < 5) check(!rst && integrate && !chop && !sample && !strobe, "first half");
        else if (k == 5) check(!rst && !integrate && chop && !sample && !strobe, "hold at the chop");
        else if (k < 9) check(!rst && integrate && chop && !sample && !strobe, "second half");
        else if (half == 0) check(!rst && !integrate && sample && !strobe, "sample before the strobe");
        else check(!rst && !integrate && sample && strobe, "strobe half a cycle after sample");
      end
    end
    #(start + 250 * 20 + 125 - $realtime);
    check(!sample && strobe && !integrate, "strobe ends in the next cycle, integrate still low");
  endtask

  // Every strobe: integrate low and fallen at least a quarter cycle before, the comparator connected;
  // integrate never rises while the comparator is connected or strobed
  realtime integrate_fell = 0;
  int strobes = 0;
  always @(negedge integrate) integrate_fell = $realtime;
  always @(posedge strobe) begin
    strobes++;
    check(!integrate && sample, "strobe only while integrate is low and sample high");
    check($realtime - integrate_fell >= 125, "strobe at least a quarter cycle after integrate fell");
  end
  always @(posedge integrate) check(!strobe && !sample, "integrate rises with the comparator idle");

  int cycles;

  initial begin
    // Reset values
    #1 rst_n = 1'b0;
    #10;
    check(code === 6'd32 && rst === 1'b1 && done === 1'b0 && strobe === 1'b0 && sample === 1'b0,
          "reset values");
    #1000 rst_n = 1'b1;

    // Searches across the range
    for (int goal = 0; goal < 64; goal += 7) begin
      calibrate(6'(goal), cycles);
      check(done && code == 6'(goal), $sformatf("search for %0d", goal));
      check(cycles <= 64, $sformatf("search took %0d cycles", cycles));
      @(negedge clk);
      cal_en = 1'b0;
      repeat (3) @(negedge clk);
      check(!done && code == 6'(goal), "done falls with cal_en, result kept");
    end
    calibrate(6'd63, cycles);
    check(done && code == 6'd63, "search for 63");
    cal_en = 1'b0;
    repeat (3) @(negedge clk);

    // Phase pattern of the first bit, and one strobe a bit
    target = 6'd10;
    strobes = 0;
    cal_en = 1'b1;
    while (!(dut.state == dut.CLEAR && dut.count == 0)) @(negedge clk);
    check_bit_phases($realtime - 250);
    while (!done) @(negedge clk);
    check(code == 6'd10, "search for 10");
    check(strobes == 6, $sformatf("%0d strobes in a search of six bits", strobes));

    // Re-run after done without reset
    cal_en = 1'b0;
    repeat (3) @(negedge clk);
    calibrate(6'd50, cycles);
    check(done && code == 6'd50, "re-run after done");

    // Abort at each bit: the last complete result stays on the DAC
    for (int abort_bit = 5; abort_bit >= 0; abort_bit--) begin
      cal_en = 1'b0;
      repeat (3) @(negedge clk);
      target = 6'd5;
      cal_en = 1'b1;
      repeat (2 + 10 * (5 - abort_bit) + 5) @(negedge clk);
      check(!done, "no done during a search");
      cal_en = 1'b0;
      repeat (3) @(negedge clk);
      check(!done && code == 6'd50 && rst, $sformatf("abort at bit %0d keeps the last result", abort_bit));
    end
    calibrate(6'd5, cycles);
    check(done && code == 6'd5, "search after aborts");

    // cal_en held high through reset: the search runs once after release
    rst_n = 1'b0;
    #10;
    check(code === 6'd32 && !done && rst, "reset during cal_en");
    target = 6'd40;
    repeat (4) @(negedge clk);
    rst_n = 1'b1;
    cycles = 0;
    while (!done && cycles < 100) begin
      @(negedge clk);
      cycles++;
    end
    check(done && code == 6'd40, "search after a reset held through cal_en");

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
