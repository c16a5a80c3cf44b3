`timescale 1ns / 1ps

// Icarus reset test of sar_ctrl: no output may be unknown at a clock edge after the power-on reset
module sar_ctrl_reset_tb;

  localparam int ClockHalfNs = 25;
  localparam int TargetHalf = 45;
  localparam int TimeoutCycles = 200;
  localparam int PassTimeoutCycles = 600;
  localparam int TailCycles = 20;
  localparam int DropCycle = 60;
  localparam int ReportedUnknowns = 20;

  logic       clk;
  logic       por_n;
  logic       ready;
  logic       cmp;
  logic       talarm;
  logic       load;
  logic [5:0] code_in;
  logic       half_in;
  logic [5:0] d;
  logic       dh;
  logic       swap;
  logic       cmp_en;
  logic       rep_en;
  logic       done;
  logic       busy;
  logic       range_err;

  sar_ctrl dut (.*);

  int unknown_outputs;
  int edges_checked;
  int searches;
  int passes;
  int restores;
  bit checking;
  int target;

  initial clk = 1'b0;
  always #ClockHalfNs clk = ~clk;

  // The comparator's output latch can power up either way, so cmp stays unknown until the
  // first firing. The model is the same threshold as in the Verilator bench, with no offset.
  initial cmp = 1'bx;
  always @(negedge clk)
    if (cmp_en === 1'b1)
      cmp <= swap ? (2 * (2 * int'(d) + int'(dh)) < 2 * target)
                  : (2 * (2 * int'(d) + int'(dh)) > 2 * target);

  task automatic check_output(string name, bit unknown);
    if (!unknown) return;
    unknown_outputs++;
    if (unknown_outputs <= ReportedUnknowns) $display("UNKNOWN %s at %0t ns", name, $time);
  endtask

  // Every clock edge, just after it
  always @(clk) begin
    #1;
    if (checking) begin
      edges_checked++;
      check_output("d", $isunknown(d));
      check_output("dh", $isunknown(dh));
      check_output("swap", $isunknown(swap));
      check_output("cmp_en", $isunknown(cmp_en));
      check_output("rep_en", $isunknown(rep_en));
      check_output("done", $isunknown(done));
      check_output("busy", $isunknown(busy));
      check_output("range_err", $isunknown(range_err));
    end
  end

  task automatic search_to_done();
    int cycles = 0;
    @(negedge clk);
    #10 ready = 1'b1;
    while (done !== 1'b1 && cycles < TimeoutCycles) begin
      @(posedge clk);
      cycles++;
    end
    if (done === 1'b1) searches++;
    repeat (TailCycles) @(posedge clk);
  endtask

  // busy rises at once and falls when the pass ends
  task automatic pass_to_end();
    int cycles = 0;
    #1;
    while (busy !== 1'b0 && cycles < PassTimeoutCycles) begin
      @(posedge clk);
      cycles++;
    end
    if (busy === 1'b0 && done === 1'b1) passes++;
    repeat (TailCycles) @(posedge clk);
  endtask

  task automatic power_on_reset();
    ready = 1'b0;
    #3 por_n = 1'b0;
    #40 por_n = 1'b1;
    repeat (3) @(posedge clk);
  endtask

  initial begin
    unknown_outputs = 0;
    edges_checked = 0;
    searches = 0;
    passes = 0;
    restores = 0;
    checking = 1'b0;
    target = TargetHalf;

    // Inputs start unknown as from a host that is not yet driving; the power-on reset clears
    // every output before the first check
    ready = 1'bx;
    talarm = 1'b0;
    load = 1'b0;
    code_in = 6'd0;
    half_in = 1'b0;
    por_n = 1'b0;
    #5 ready = 1'b0;
    @(posedge clk);
    checking = 1'b1;
    #10 por_n = 1'b1;
    repeat (4) @(posedge clk);

    // whole search
    search_to_done();

    // alarm pass to a new target
    target = TargetHalf + 7;
    #7 talarm = 1'b1;
    #20 talarm = 1'b0;
    pass_to_end();

    // a dip with a valid code, then the pass on its return
    target = TargetHalf - 4;
    #10 ready = 1'b0;
    repeat (3) @(posedge clk);
    #10 ready = 1'b1;
    pass_to_end();

    // a search cut off by ready in its swapped half, then a whole search
    power_on_reset();
    @(negedge clk);
    #10 ready = 1'b1;
    repeat (DropCycle) @(posedge clk);
    #10 ready = 1'b0;
    repeat (3) @(posedge clk);
    search_to_done();

    // restore, then a pass that meets the upper rail
    load = 1'b1;
    code_in = 6'd60;
    half_in = 1'b1;
    power_on_reset();
    @(negedge clk);
    #10 ready = 1'b1;
    repeat (4) @(posedge clk);
    if (done === 1'b1 && rep_en === 1'b0) restores++;
    target = 200;
    #7 talarm = 1'b1;
    #20 talarm = 1'b0;
    pass_to_end();
    if (range_err !== 1'b1) $fatal(1, "reset test: range_err low after a pass into the rail");

    $display("reset test: %0d edges checked, %0d searches, %0d passes, %0d restores done",
             edges_checked, searches, passes, restores);
    $display("unknown_outputs = %0d", unknown_outputs);
    if (searches != 2 || passes != 3 || restores != 1)
      $fatal(1, "reset test: %0d of 2 searches, %0d of 3 passes, %0d of 1 restores", searches,
             passes, restores);
    $finish;
  end

endmodule
