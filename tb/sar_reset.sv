// Reset test of the calibration search: no output unknown after reset.
//
// Inputs unknown or arbitrary before and during reset, then every output checked for an x or z bit while
// rst_n is low and for some cycles after its release.

`timescale 1ns / 1ps

module sar_reset;

  logic clk = 1'bx;
  logic rst_n = 1'bx;
  logic cal_en = 1'bx;
  logic cmp = 1'bx;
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

  logic running = 1'b0;
  always #250 if (running) clk = clk === 1'b1 ? 1'b0 : 1'b1;

  int unknown_outputs = 0;
  int samples = 0;
  string scenario;

  // One check of every output; each output with an x or z bit counts once
  task automatic check_outputs(input string when);
    samples++;
    if ($isunknown(code)) report("code", when);
    if ($isunknown(rst)) report("rst", when);
    if ($isunknown(integrate)) report("integrate", when);
    if ($isunknown(chop)) report("chop", when);
    if ($isunknown(sample)) report("sample", when);
    if ($isunknown(strobe)) report("strobe", when);
    if ($isunknown(done)) report("done", when);
  endtask

  task automatic report(input string output_name, input string when);
    unknown_outputs++;
    $display("UNKNOWN %s, %s, %s, at %0d ns", output_name, scenario, when, $time);
  endtask

  // rst_n low for some cycles, inputs as given, outputs checked a nanosecond after each clock edge
  task automatic hold_reset(input int cycles);
    rst_n = 1'b0;
    #1 check_outputs("at rst_n falling");
    repeat (cycles) begin
      @(clk);
      #1 check_outputs("while rst_n is low");
    end
  endtask

  // Release between clock edges with known inputs; check for some cycles, both edges
  task automatic release_known(input logic cal, input int cycles);
    @(posedge clk);
    #100;
    cal_en = cal;
    cmp = 1'b0;
    rst_n = 1'b1;
    repeat (2 * cycles) begin
      @(clk);
      #1 check_outputs("after release");
      cmp = ~cmp;
    end
  endtask

  initial begin
    // Every input unknown and no clock, then rst_n falls with the clock stopped: the reset is asynchronous
    scenario = "all inputs unknown, clock stopped";
    #100;
    rst_n = 1'b0;
    #1 check_outputs("at rst_n falling, no clock edge");
    #200;
    check_outputs("with the clock stopped");

    // The clock starts with cal_en and cmp unknown
    scenario = "clock running, cal_en and cmp unknown";
    clk = 1'b0;
    running = 1'b1;
    hold_reset(8);
    release_known(1'b0, 6);

    // rst_n falls in the middle of a search; cal_en and cmp go unknown during the reset
    scenario = "reset during a search, inputs unknown in it";
    cal_en = 1'b1;
    repeat (30) @(negedge clk) cmp = ~cmp;
    cal_en = 1'bx;
    cmp = 1'bx;
    hold_reset(6);
    release_known(1'b1, 12);

    // Arbitrary known inputs through reset, rst_n itself unknown for a while first
    scenario = "rst_n unknown, then low with cal_en and cmp high";
    cal_en = 1'b1;
    cmp = 1'b1;
    rst_n = 1'bx;
    repeat (4) @(negedge clk);
    hold_reset(6);
    release_known(1'b1, 70);

    // Reset while done is high, cal_en toggling unknown and known in it
    scenario = "reset after done, cal_en toggling";
    while (done !== 1'b1) @(negedge clk);
    rst_n = 1'b0;
    #1 check_outputs("at rst_n falling");
    repeat (6) begin
      @(negedge clk) cal_en = cal_en === 1'b1 ? 1'bx : 1'b1;
      #1 check_outputs("while rst_n is low");
    end
    release_known(1'b0, 6);

    $display("checked %0d samples", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  initial begin
    #1_000_000;
    $fatal(1, "the reset test ran over its time");
  end

endmodule
