`timescale 1ns / 1ps

// Activity of sar_ctrl for the flow's power figures: +window=search dumps the power-up search
// from the rise of ready to done, +window=held dumps a held code with only the clock running
module power_tb;

  localparam int ClockHalfNs = 25;
  localparam int TargetHalf = 45;
  localparam int HeldCycles = 200;
  localparam int TimeoutCycles = 200;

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

  initial clk = 1'b0;
  always #ClockHalfNs clk = ~clk;

  // threshold model of the replica and comparator, as in the logic bench
  always @(negedge clk)
    if (cmp_en) cmp <= swap ? (2 * int'(d) + int'(dh) < TargetHalf) : (2 * int'(d) + int'(dh) > TargetHalf);

  string window;
  int cycles;

  initial begin
    if (!$value$plusargs("window=%s", window) || (window != "search" && window != "held"))
      $fatal(1, "power_tb: give +window=search or +window=held");
    $dumpfile({window, ".vcd"});
    por_n = 1'b0;
    ready = 1'b0;
    cmp = 1'b0;
    talarm = 1'b0;
    load = 1'b0;
    code_in = '0;
    half_in = 1'b0;
    #60 por_n = 1'b1;
    repeat (3) @(negedge clk);
    #10 ready = 1'b1;
    if (window == "search") $dumpvars(0, dut);

    cycles = 0;
    while (!done && cycles < TimeoutCycles) begin
      @(posedge clk);
      cycles++;
    end
    if (!done) $fatal(1, "power_tb: no done within %0d cycles", TimeoutCycles);

    if (window == "held") begin
      repeat (10) @(posedge clk);
      #1 $dumpvars(0, dut);
      repeat (HeldCycles) @(posedge clk);
    end
    #1 $dumpflush;
    $display("power_tb: %s window, done after %0d cycles", window, cycles);
    $finish;
  end

endmodule
