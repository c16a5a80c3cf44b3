`timescale 1ns / 1ps

// Self-checking Verilator bench of sar_ctrl around a threshold model of the replica and comparator
/* verilator lint_off BLKSEQ */
module sar_ctrl_tb;

  localparam int ClockHalfNs = 25;
  localparam int SyncCycles = 2;
  localparam int ReadyWaitCycles = 16;
  localparam int BitCycles = 5;
  localparam int StandCycles = 2;
  localparam int FireCycles = 2;
  localparam int DecisionCycles = 3;
  localparam int SwapCycles = 4;
  localparam int PassWaitCycles = 120;
  localparam int Bits = 6;
  localparam int Firings = 2 * Bits;
  localparam int FirstFiring = SyncCycles + ReadyWaitCycles + FireCycles;
  localparam int DoneCycle = FirstFiring + (Firings - 1) * BitCycles + SwapCycles + DecisionCycles;
  localparam int AlarmToFiring = SyncCycles + 1 + PassWaitCycles + FireCycles;
  localparam int AckToFiring = PassWaitCycles + 1;
  localparam int StepCap = 128;
  localparam int TailCycles = 80;
  localparam int TimeoutCycles = 200;
  localparam int PassTimeoutCycles = 2000;
  localparam int ReportedFailures = 20;

  // Offsets in quarter-LSB steps, both signs and zero
  localparam int Offsets = 10;
  localparam int OffsetQuarters[Offsets] = '{-13, -8, -5, -2, -1, 0, 1, 3, 6, 13};

  // ready drops, counted in half cycles after ready rose. An even count drops it just after a
  // rising edge and an odd one just after a falling edge, once the comparator has fired.
  localparam int Drops = 18;
  localparam int DropHalves[Drops] = '{
      6, 28,                          // wait
      40, 43, 48, 60, 91,             // first search
      94, 100,                        // swap wait
      108, 121, 134, 149, 158, 163,   // second search
      165, 168, 198                   // after done
  };
  localparam int LowTimes = 3;
  localparam int LowNs[LowTimes] = '{5, 60, 130};

  // Targets and offsets before and after each drop
  localparam int Pairs = 2;
  localparam int PairTargets[Pairs][2] = '{'{45, 96}, '{120, 7}};
  localparam int PairOffsets[Pairs][2] = '{'{-5, 6}, '{13, -2}};

  // Restored codes, in half-LSB steps, and the pass targets after them
  localparam int Restores = 5;
  localparam int RestoreCodes[Restores] = '{0, 41, 64, 99, 127};
  localparam int PassTargets = 9;
  localparam int PassTargetHalves[PassTargets] = '{1, 9, 30, 47, 64, 65, 88, 117, 126};

  // Alarm times in cycles after ready rose, and offsets in ns after a rising edge
  localparam int AlarmCycles = 24;
  localparam int AlarmAt[AlarmCycles] = '{
      -6, 1, 3, 10, 20, 34, 48, 51, 64, 81, 82, 83,
      94, 100, 114, 116, 117, 118, 124, 130, 144, 164, 179, 204};
  localparam int AlarmPhases = 6;
  localparam real AlarmNs[AlarmPhases] = '{0.5, 12.0, 24.9, 25.1, 37.0, 49.9};

  // Dips of ready around a held code and inside a pass, in cycles after the alarm
  localparam int PassDrops = 8;
  localparam int PassDropAt[PassDrops] = '{2, 20, 126, 130, 145, 160, 180, 200};

  // Power-on resets, in cycles after ready rose
  localparam int Resets = 10;
  localparam int ResetAt[Resets] = '{-5, 4, 24, 49, 64, 81, 94, 124, 154, 304};

  localparam int NoisyRuns = 200;
  localparam int ClearSweep = 41;
  localparam int ClearEdgeStep = 24;

  localparam int PlannedRuns = 127 * Offsets + Drops * LowTimes * Pairs
      + Restores * PassTargets * 3 + 4 + AlarmCycles * AlarmPhases + 6 + ClearSweep
      + 3 * PassDrops + 4 + Resets * 2 + NoisyRuns;

  typedef enum logic [4:0] {
    CheckSettle,
    CheckBitPeriod,
    CheckSwapWait,
    CheckPulse,
    CheckTrial,
    CheckStands,
    CheckSwapEdges,
    CheckDone,
    CheckIdle,
    CheckHeld,
    CheckCentred,
    CheckReset,
    CheckFinish,
    CheckFirings,
    CheckDip,
    CheckRestore,
    CheckBusy,
    CheckReplica,
    CheckRange,
    CheckStep,
    CheckWalk,
    CheckPassEnd,
    CheckPassResult,
    CheckAlarm,
    CheckPassCount,
    CheckTotal
  } check_t;

  logic       clk;
  // The bench samples ready and por_n on the clock, while the RTL takes them as asynchronous
  /* verilator lint_off SYNCASYNCNET */
  logic       por_n;
  logic       ready;
  /* verilator lint_on SYNCASYNCNET */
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

  int target_half;
  int offset_quarter;
  int runs;
  int failures;
  int reported;
  int failed_by_check[CheckTotal];
  bit failed_this_run[CheckTotal];
  string check_names[CheckTotal] = '{
      "settle wait", "bit period", "swap wait", "cmp_en pulse width", "trial code",
      "trial code stands", "swap edges", "done", "idle after done", "held code",
      "centring", "reset state", "completion", "firing count", "dip", "restore", "busy",
      "replica enable", "range error", "pass step", "pass walk", "pass end", "pass result",
      "alarm served", "pass count"};

  // Clock, stopped low while clock_on is clear
  bit clock_on;
  initial clk = 1'b0;
  always #ClockHalfNs clk = clock_on ? ~clk : 1'b0;

  // Comparator model with a seeded noise and a late mode

  int unsigned seed;
  real noise_quarters;
  bit late;

  function automatic int unsigned random_word();
    seed ^= seed << 13;
    seed ^= seed >> 17;
    seed ^= seed << 5;
    return seed;
  endfunction

  // Sum of four uniform draws, scaled to unit variance
  function automatic real gauss();
    real sum = 0.0;
    for (int i = 0; i < 4; i++) sum += real'(random_word() % 65536) / 65536.0;
    return (sum - 2.0) * 1.7320508;
  endfunction

  // The swapped replica turns the code's signal round at the comparator but not the offset,
  // so the two swap states see opposite offsets, as in the circuit. A skew adds to the offset
  // in the swapped state only, which moves the mean of the two flips by a quarter LSB a unit
  // and makes ties in the rounding. Codes in half-LSB steps.
  int skew_quarters;

  function automatic bit comparator(int code, bit swapped, int target, real offset);
    real level = real'(2 * code - 2 * target);
    return swapped ? (offset + real'(skew_quarters) - level > 0.0) : (level + offset > 0.0);
  endfunction

  // Below target: the comparator reads low, or high when swapped
  function automatic bit reads_below(int code, bit swapped, int target, int offset);
    return comparator(code, swapped, target, real'(offset)) == swapped;
  endfunction

  // The search keeps a bit while the code reads below target
  function automatic int expected_code(bit swapped, int target, int offset);
    int code = 0;
    for (int trial = 1; trial < 64; trial++)
      if (reads_below(2 * trial, swapped, target, offset)) code = trial;
    return code;
  endfunction

  function automatic bit unclipped(bit swapped, int target, int offset);
    return reads_below(0, swapped, target, offset) && !reads_below(128, swapped, target, offset);
  endfunction

  // Each trial is the final code above that bit, with the bit set
  function automatic int expected_trial(int code, int bit_index);
    return ((code >> (bit_index + 1)) << (bit_index + 1)) | (1 << bit_index);
  endfunction

  // Pass on a noiseless comparator from a held code: the walk's rail and step-cap errors, and
  // otherwise the rounded mean of the flips (f1 + f2 + 2) / 2 in half-LSB steps
  function automatic int expected_pass(int start, int target, int offset, output bit error);
    int code = start;
    int steps = 0;
    int flips[2];
    error = 1'b0;
    for (int swapped = 0; swapped < 2; swapped++) begin
      bit up = reads_below(code, swapped[0], target, offset);
      while (reads_below(code, swapped[0], target, offset) == up) begin
        if (up ? code == 127 : code == 0) begin
          error = 1'b1;
          return code;
        end
        code += up ? 1 : -1;
        steps++;
        if (steps == StepCap) begin
          error = 1'b1;
          return code;
        end
      end
      flips[swapped] = up ? code - 1 : code;
    end
    begin
      int mean = (flips[0] + flips[1] + 2) / 2;
      int walk = mean > code ? mean - code : code - mean;
      if (steps + walk >= StepCap) begin
        error = 1'b1;
        return mean > code ? code + StepCap - steps : code - (StepCap - steps);
      end
      return mean;
    end
  endfunction

  // Highest half-LSB code that reads below target in each swap state, straight from the model
  function automatic int flip_code(bit swapped, int target, int offset);
    int flip = -1;
    for (int code = 0; code < 128; code++) if (reads_below(code, swapped, target, offset)) flip = code;
    return flip;
  endfunction

  // Comparator fires in the low half of a cycle with cmp_en high and holds its answer. In the
  // late mode it shows a random answer first and settles within 3 ns of the next rising edge,
  // on either side of it, so that the first flop can take either answer.
  always @(negedge clk) begin
    if (cmp_en) begin
      bit decision;
      decision = comparator(2 * int'(d) + int'(dh), swap, target_half,
                            real'(offset_quarter) + noise_quarters * gauss());
      if (late) begin
        int shift_ps;
        cmp = random_word() % 2 == 0;
        shift_ps = 50 + int'(random_word() % 2950);
        if (random_word() % 2 == 0) shift_ps = -shift_ps;
        #(real'(ClockHalfNs) + real'(shift_ps) / 1000.0) cmp = decision;
      end else cmp = decision;
    end
  end

  function automatic string describe(int target, int offset);
    return $sformatf("target %0d/2, offset %0d/4 LSB", target, offset);
  endfunction

  task automatic fail(check_t check, string message);
    if (failed_this_run[check]) return;
    failed_this_run[check] = 1'b1;
    failed_by_check[check]++;
    failures++;
    if (reported < ReportedFailures) begin
      reported++;
      $display("FAIL run %0d, %s: %s (%s)", runs, check_names[check], message,
               describe(target_half, offset_quarter));
    end
  endtask

  task automatic start_run(int target, int offset);
    runs++;
    foreach (failed_this_run[i]) failed_this_run[i] = 1'b0;
    target_half = target;
    offset_quarter = offset;
    noise_quarters = 0.0;
    skew_quarters = 0;
    late = 1'b0;
  endtask

  // Cycle count, the comparator's answer as the first flop takes it, and the held code
  int cycle_count;
  bit range_before;
  logic cmp_at_edge;
  always @(posedge clk) begin
    cycle_count <= cycle_count + 1;
    cmp_at_edge <= cmp;
  end

  function automatic int held_code();
    return 2 * int'(d) + int'(dh);
  endfunction

  // ready as the logic sees it after its two flops, and whether the last rising edge found it low
  int ready_edges;
  bit frozen;
  always @(posedge clk or negedge ready) ready_edges <= ready ? ready_edges + 1 : 0;
  wire ready_seen = ready && ready_edges >= SyncCycles;
  always @(posedge clk) frozen <= !ready_seen;

  // Alarm edges and the first firing of every pass, for the served-alarm check
  real alarm_times[$];
  real pass_starts[$];
  int alarm_cycle;
  int first_fire_cycle;
  always @(posedge talarm) begin
    if (por_n) begin
      alarm_times.push_back($realtime);
      alarm_cycle = cycle_count;
    end
  end

  // busy must be high at once after an alarm edge or a dip of a held code, clock or no clock
  always @(posedge talarm) begin
    #0.01;
    if (por_n && !busy) fail(CheckBusy, "busy low just after an alarm edge");
  end
  always @(negedge ready) begin
    #0.01;
    if (por_n && done && !busy) fail(CheckBusy, "busy low just after ready fell with a valid code");
  end

  // Pass model. It follows every pass from the decisions that the first flop took, predicts
  // the code of each firing and the end of the walk, and checks the held result.
  typedef enum {ModelIdle, ModelLow, ModelHigh, ModelMean, ModelError} model_t;
  model_t model;
  bit model_first;
  bit model_up;
  int model_code;
  int model_flip;
  int model_target;
  int model_steps;
  int model_last_fire;
  bit cmp_en_before;
  bit rep_en_before;
  logic [6:0] code_before;
  bit done_before;
  int last_step;
  int passes;
  int total_passes;

  task automatic check_pass_end(string where);
    case (model)
      ModelMean:
        if (held_code() != model_target || range_err)
          fail(CheckPassEnd, $sformatf("%s: held %0d, range_err %b, expected %0d", where,
                                       held_code(), range_err, model_target));
      ModelError:
        if (held_code() != model_code || !range_err)
          fail(CheckPassEnd, $sformatf("%s: held %0d, range_err %b, expected %0d with the error",
                                       where, held_code(), range_err, model_code));
      ModelLow, ModelHigh:
        fail(CheckPassEnd, $sformatf("%s before the walk ended", where));
      default: ;
    endcase
    model = ModelIdle;
  endtask

  // A decision of the pass, as the first flop took it
  task automatic decide(bit below);
    bit move = model_first || model_up == below;
    if (model_first) model_up = below;
    model_first = 1'b0;
    if (move) begin
      if (model_up ? model_code == 127 : model_code == 0) model = ModelError;
      else begin
        model_code += model_up ? 1 : -1;
        model_steps++;
        if (model_steps == StepCap) model = ModelError;
      end
    end else begin
      int flip = model_up ? model_code - 1 : model_code;
      if (model == ModelLow) begin
        model_flip = flip;
        model = ModelHigh;
        model_first = 1'b1;
      end else begin
        model_target = (model_flip + flip + 2) / 2;
        model = ModelMean;
      end
    end
  endtask

  // A step of the held code: one half-LSB, a step period after the last, with the replica on
  task automatic check_step();
    int step = held_code() - int'(code_before);
    if (step != 1 && step != -1)
      fail(CheckStep, $sformatf("held code moved from %0d to %0d half-LSB", code_before,
                                held_code()));
    if (cycle_count - last_step < BitCycles)
      fail(CheckStep, $sformatf("steps %0d cycles apart", cycle_count - last_step));
    if (!rep_en && !rep_en_before) fail(CheckStep, "held code moved with the replica off");
    if (frozen) fail(CheckDip, "held code moved while ready was low");
    last_step = cycle_count;
    if (model == ModelMean) begin
      if ((model_target > int'(code_before)) != (step > 0))
        fail(CheckWalk, "mean walk stepped away from the mean");
      model_steps++;
      if (model_steps == StepCap) begin
        model = ModelError;
        model_code = held_code();
      end
    end
  endtask

  task automatic check_fire();
    int gap = cycle_count - model_last_fire;
    if (model != ModelLow && model != ModelHigh || gap > BitCycles + SwapCycles) begin
      if (model != ModelIdle) check_pass_end("next pass");
      model = ModelLow;
      model_first = 1'b1;
      model_code = held_code();
      model_steps = 0;
      passes++;
      total_passes++;
      pass_starts.push_back($realtime);
      first_fire_cycle = cycle_count;
    end else if (gap != (model == ModelHigh && model_first ? BitCycles + SwapCycles : BitCycles))
      fail(CheckWalk, $sformatf("firings of a pass %0d cycles apart", gap));
    if (swap != (model == ModelHigh))
      fail(CheckWalk, $sformatf("fired with swap %b in the %s walk", swap,
                                model == ModelHigh ? "swap-high" : "swap-low"));
    if (held_code() != model_code)
      fail(CheckWalk, $sformatf("fired on %0d, decisions so far give %0d", held_code(), model_code));
    model_last_fire = cycle_count;
  endtask

  // Reset, dip, replica and pass checks, on every falling edge
  always @(negedge clk) begin
    if (!por_n) begin
      if (d != 0 || dh || swap || cmp_en || !rep_en || done || !busy || range_err)
        fail(CheckReset, "outputs not at their reset values during the power-on reset");
      model = ModelIdle;
    end else begin
      if (!ready_seen) begin
        if (cmp_en) fail(CheckDip, "cmp_en high while ready is low");
        if (rep_en != !done)
          fail(CheckDip, $sformatf("rep_en %b with done %b while ready is low", rep_en, done));
        if (done && !busy) fail(CheckDip, "busy low while ready is low with a valid code");
        model = ModelIdle;
      end
      if (!done && !rep_en) fail(CheckReplica, "replica off before a code is held");
      if (!done && !busy) fail(CheckBusy, "busy low before a code is held");
      if (cmp_en && !rep_en) fail(CheckReplica, "comparator fired with the replica off");
      if (done && !rep_en && swap) fail(CheckIdle, "swap high outside a pass");
      if (done && done_before && !rep_en_before && !rep_en && range_err != range_before)
        fail(CheckRange, "range_err changed outside a search or a pass");

      if (done && done_before) begin
        if ({d, dh} != code_before) check_step();
        if (model_last_fire + 1 == cycle_count && (model == ModelLow || model == ModelHigh))
          decide(swap ? cmp_at_edge : !cmp_at_edge);
        if (cmp_en && !cmp_en_before) check_fire();
        if (rep_en_before && !rep_en && model != ModelIdle) check_pass_end("replica off");
      end
    end
    code_before = {d, dh};
    done_before = done && por_n;
    range_before = range_err;
    cmp_en_before = cmp_en;
    rep_en_before = rep_en && done;
  end

  // Power-on reset with ready low; the caller raises ready
  task automatic power_on(bit restore, int restore_code);
    #7 ready = 1'b0;
    talarm = 1'b0;
    load = restore;
    code_in = 6'(restore_code / 2);
    half_in = restore_code % 2 == 1;
    clock_on = 1'b1;
    #3 por_n = 1'b0;
    repeat (2) @(negedge clk);
    por_n = 1'b1;
    repeat (3) @(negedge clk);
    alarm_times.delete();
    pass_starts.delete();
    passes = 0;
  endtask

  task automatic raise_ready();
    @(negedge clk);
    #10 ready = 1'b1;
  endtask

  // Cycles that watch follows after done, with no alarm
  int watch_tail;

  // Follow the search cycle by cycle from the rise of ready. With stop_half above zero the
  // watch ends that many half cycles after ready rose, so that the caller can drop ready there.
  // Each trial follows from the decisions that the first flop took; on a noiseless comparator
  // the codes must also be the ones the threshold gives.
  task automatic watch(int stop_half, bit raise);
    bit exact = noise_quarters == 0.0 && !late;
    int code_first = expected_code(1'b0, target_half, offset_quarter);
    int code_second = expected_code(1'b1, target_half, offset_quarter);
    int found[2] = '{0, 0};
    int cycle = 0;
    int fired = 0;
    int last_fire = -1;
    int last_change = 0;
    int done_at = -1;
    bit cmp_en_last = 1'b0;
    bit swap_last = 1'b0;
    logic [6:0] outputs_last = {d, swap};
    logic [6:0] held = '0;

    if (raise) raise_ready();

    while (1) begin
      @(posedge clk);
      cycle++;
      if (stop_half == 2 * cycle) break;
      @(negedge clk);
      if (stop_half == 2 * cycle + 1) break;

      if ({d, swap} != outputs_last) last_change = cycle;
      outputs_last = {d, swap};

      // decision of the last firing, as the first flop took it
      if (done_at < 0 && fired > 0 && cycle == last_fire + 1) begin
        int bit_index = Bits - 1 - (fired - 1) % Bits;
        bit above = swap ? !cmp_at_edge : cmp_at_edge;
        if (!above) found[(fired - 1) / Bits] |= 1 << bit_index;
      end

      // comparator firings
      if (cmp_en && cmp_en_last) fail(CheckPulse, $sformatf("cmp_en high again at cycle %0d", cycle));
      if (cmp_en && !cmp_en_last && done_at < 0) begin
        int bit_index = Bits - 1 - fired % Bits;
        int code = found[fired / Bits];
        int trial = expected_trial(code, bit_index);

        if (fired == 0 && cycle != FirstFiring)
          fail(CheckSettle, $sformatf("first firing at cycle %0d, expected %0d", cycle, FirstFiring));
        if (fired == Bits && cycle - last_fire != BitCycles + SwapCycles)
          fail(CheckSwapWait, $sformatf("%0d cycles between the searches' firings, expected %0d",
                                        cycle - last_fire, BitCycles + SwapCycles));
        if (fired > 0 && fired != Bits && cycle - last_fire != BitCycles)
          fail(CheckBitPeriod, $sformatf("firing %0d after %0d cycles", fired, cycle - last_fire));
        if (fired >= Firings) fail(CheckFirings, $sformatf("firing %0d before done", fired + 1));
        else if (int'(d) != trial || dh || swap != (fired >= Bits))
          fail(CheckTrial, $sformatf("firing %0d on code %0d swap %b, expected %0d swap %b", fired,
                                     d, swap, trial, fired >= Bits));
        if (exact && fired < Firings &&
            trial != expected_trial(fired < Bits ? code_first : code_second, bit_index))
          fail(CheckTrial, $sformatf("firing %0d on code %0d against the threshold's %0d", fired,
                                     trial, expected_trial(fired < Bits ? code_first : code_second,
                                                           bit_index)));
        if (cycle - last_change < StandCycles)
          fail(CheckStands, $sformatf("code or swap changed at cycle %0d, fired at %0d",
                                      last_change, cycle));
        fired++;
        last_fire = cycle;
      end
      cmp_en_last = cmp_en;

      // swap rises at the first search's last decision and falls at the second's
      if (swap != swap_last) begin
        if (swap && !(fired == Bits && cycle == last_fire + DecisionCycles))
          fail(CheckSwapEdges, $sformatf("swap rose at cycle %0d after %0d firings", cycle, fired));
        if (!swap && !(fired == Firings && cycle == last_fire + DecisionCycles && done))
          fail(CheckSwapEdges, $sformatf("swap fell at cycle %0d after %0d firings", cycle, fired));
      end
      swap_last = swap;

      // done, the held code, the replica and the idle comparator after it
      if (done && done_at < 0) begin
        bit rail = found[0] == 0 || found[0] == 63 || found[1] == 0 || found[1] == 63;
        done_at = cycle;
        held = {d, dh};
        if (fired != Firings) fail(CheckFirings, $sformatf("done after %0d firings", fired));
        if (cycle != last_fire + DecisionCycles || cycle != DoneCycle)
          fail(CheckDone, $sformatf("done at cycle %0d, last firing at %0d", cycle, last_fire));
        if (held_code() != found[0] + found[1] + 1)
          fail(CheckHeld, $sformatf("held %0d + %0d/2, searches %0d and %0d", d, dh, found[0],
                                    found[1]));
        if (exact && (found[0] != code_first || found[1] != code_second))
          fail(CheckHeld, $sformatf("searches gave %0d and %0d, the threshold %0d and %0d",
                                    found[0], found[1], code_first, code_second));
        if (range_err != rail)
          fail(CheckRange, $sformatf("range_err %b after searches of %0d and %0d", range_err,
                                     found[0], found[1]));
        if ((rep_en || busy) && alarm_times.size() == 0)
          fail(CheckReplica, $sformatf("rep_en %b, busy %b at done", rep_en, busy));
        if (exact && unclipped(1'b0, target_half, offset_quarter) &&
            unclipped(1'b1, target_half, offset_quarter)) begin
          int residual = 2 * held_code() - 2 * target_half;
          if (residual > 2 || residual < -2)
            fail(CheckCentred, $sformatf("held %0d + %0d/2 lies %0d/4 LSB from the target", d, dh,
                                         residual));
        end
      end else if (done_at >= 0) begin
        if (!done) fail(CheckDone, $sformatf("done fell at cycle %0d", cycle));
        if (cmp_en || swap || rep_en || busy || {d, dh} != held)
          fail(CheckIdle, $sformatf("cycle %0d after done: cmp_en %b, swap %b, rep_en %b, busy %b",
                                    cycle - done_at, cmp_en, swap, rep_en, busy));
      end else if (done) fail(CheckDone, "done high before the searches");

      if (stop_half == 0 && done_at >= 0 && cycle >= done_at + watch_tail) break;
      if (cycle >= TimeoutCycles) begin
        fail(CheckFinish, $sformatf("no done within %0d cycles", TimeoutCycles));
        break;
      end
    end
  endtask

  // Wait until busy has been low for a whole pass wait, or time out
  task automatic settle_passes();
    int quiet = 0;
    int cycles = 0;
    while (quiet < PassWaitCycles + 10) begin
      @(negedge clk);
      cycles++;
      quiet = busy ? 0 : quiet + 1;
      if (cycles > PassTimeoutCycles) begin
        fail(CheckFinish, "busy still high after the pass timeout");
        return;
      end
    end
  endtask

  task automatic pulse_alarm(real width_ns);
    talarm = 1'b1;
    #(width_ns) talarm = 1'b0;
  endtask

  // Every alarm edge must be followed by a pass that takes its flag. Such a pass clears the
  // flag at least a pass wait and a cycle before its first firing, so an edge in the cycle
  // that clears the flag for another pass must start one more.
  task automatic check_served();
    foreach (alarm_times[i]) begin
      bit served = 1'b0;
      foreach (pass_starts[j])
        if (pass_starts[j] >= alarm_times[i] + real'(AckToFiring * 2 * ClockHalfNs)) served = 1'b1;
      if (!served) fail(CheckAlarm, $sformatf("alarm at %0.2f ns never served", alarm_times[i]));
    end
  endtask

  task automatic check_count(int expected);
    if (passes != expected) fail(CheckPassCount, $sformatf("%0d passes, expected %0d", passes, expected));
  endtask

  // Held code after a noiseless pass from the given start
  task automatic check_result(int start);
    bit error;
    int expected = expected_pass(start, target_half, offset_quarter, error);
    if (held_code() != expected || range_err != error)
      fail(CheckPassResult, $sformatf("pass from %0d held %0d, range_err %b; expected %0d, %b",
                                      start, held_code(), range_err, expected, error));
    if (!error) begin
      int mean = (flip_code(1'b0, target_half, offset_quarter) +
                  flip_code(1'b1, target_half, offset_quarter) + 2) / 2;
      if (held_code() != mean)
        fail(CheckPassResult, $sformatf("held %0d, the flips' rounded mean %0d", held_code(), mean));
    end
  endtask

  // Power-up search to done on the current target, then the tail
  task automatic search_run();
    power_on(1'b0, 0);
    watch(0, 1'b1);
  endtask

  initial begin
    clock_on = 1'b1;
    por_n = 1'b0;
    ready = 1'b0;
    cmp = 1'b0;
    talarm = 1'b0;
    load = 1'b0;
    code_in = '0;
    half_in = 1'b0;
    seed = 32'h2545f491;
    noise_quarters = 0.0;
    skew_quarters = 0;
    late = 1'b0;
    runs = 0;
    failures = 0;
    reported = 0;
    passes = 0;
    total_passes = 0;
    watch_tail = TailCycles;
    cycle_count = 0;
    last_step = 0;
    model = ModelIdle;
    model_last_fire = 0;
    foreach (failed_by_check[i]) failed_by_check[i] = 0;
    repeat (3) @(negedge clk);

    // Every target, offsets of both signs
    for (int target = 0; target <= 126; target++) begin
      for (int index = 0; index < Offsets; index++) begin
        start_run(target, OffsetQuarters[index]);
        search_run();
      end
    end

    // ready dropped inside the run. Before done the search starts afresh on the new target;
    // after done the code stays and a pass moves it to the new target.
    for (int drop = 0; drop < Drops; drop++) begin
      for (int low = 0; low < LowTimes; low++) begin
        for (int pair = 0; pair < Pairs; pair++) begin
          bit held_before;
          int start;
          start_run(PairTargets[pair][0], PairOffsets[pair][0]);
          power_on(1'b0, 0);
          watch(DropHalves[drop], 1'b1);
          #10 ready = 1'b0;
          held_before = done;
          start = held_code();
          #(LowNs[low]);
          target_half = PairTargets[pair][1];
          offset_quarter = PairOffsets[pair][1];
          ready = 1'b1;
          if (held_before) begin
            settle_passes();
            check_count(1);
            check_result(start);
          end else watch(0, 1'b0);
        end
      end
    end

    // Restore, then a pass to each target from the restored code, with offsets
    for (int restore = 0; restore < Restores; restore++) begin
      for (int index = 0; index < PassTargets; index++) begin
        for (int sign = 0; sign < 3; sign++) begin
          start_run(PassTargetHalves[index], 6 * (sign - 1) + index % 3);
          skew_quarters = (restore + index) % 3 - 1;
          power_on(1'b1, RestoreCodes[restore]);
          if (!rep_en || !busy) fail(CheckRestore, "replica off or busy low before ready");
          raise_ready();
          repeat (SyncCycles + 1) @(negedge clk);
          if (!done || held_code() != RestoreCodes[restore] || rep_en || busy || range_err)
            fail(CheckRestore, $sformatf("restore of %0d: done %b, held %0d, rep_en %b, busy %b",
                                         RestoreCodes[restore], done, held_code(), rep_en, busy));
          repeat (20) @(negedge clk);
          if (cmp_en || rep_en || held_code() != RestoreCodes[restore])
            fail(CheckRestore, "restored code moved or the comparator ran");
          #3 pulse_alarm(10.0);
          settle_passes();
          check_count(1);
          if (first_fire_cycle - alarm_cycle != AlarmToFiring)
            fail(CheckAlarm, $sformatf("first firing %0d cycles after the alarm, expected %0d",
                                       first_fire_cycle - alarm_cycle, AlarmToFiring));
          check_served();
          check_result(RestoreCodes[restore]);
        end
      end
    end

    // Both rails, the step cap and the error clearing at the next normal pass
    begin
      automatic int targets[4] = '{200, -80, 64, 64};
      automatic int offsets[4] = '{0, 0, -120, 120};
      automatic int starts[4] = '{100, 20, 0, 127};
      for (int index = 0; index < 4; index++) begin
        start_run(targets[index], offsets[index]);
        power_on(1'b1, starts[index]);
        raise_ready();
        repeat (10) @(negedge clk);
        pulse_alarm(10.0);
        settle_passes();
        check_result(starts[index]);
        if (!range_err) fail(CheckRange, "range_err low after a pass that failed");
        begin
          automatic int from = held_code();
          target_half = 60;
          offset_quarter = 2;
          pulse_alarm(10.0);
          settle_passes();
          check_result(from);
          if (range_err) fail(CheckRange, "range_err stays high after a normal pass");
        end
        check_count(2);
      end
    end

    // An alarm at every stage and at several points in the cycle: one pass after the search
    for (int at = 0; at < AlarmCycles; at++) begin
      for (int phase = 0; phase < AlarmPhases; phase++) begin
        start_run(70, -3);
        power_on(1'b0, 0);
        watch_tail = 0;
        if (AlarmAt[at] < 0) begin
          repeat (-AlarmAt[at]) @(posedge clk);
          #(AlarmNs[phase]) pulse_alarm(3.0);
          watch(0, 1'b1);
        end else begin
          fork
            watch(0, 1'b1);
            begin
              @(posedge ready);
              repeat (AlarmAt[at] + 1) @(posedge clk);
              #(AlarmNs[phase]) pulse_alarm(3.0);
            end
          join
        end
        watch_tail = TailCycles;
        settle_passes();
        check_count(1);
        check_served();
        check_result(held_code());
      end
    end

    // A one-cycle pulse, a level held through two passes' time, a second alarm during a pass,
    // each at the first search's code
    for (int kind = 0; kind < 6; kind++) begin
      start_run(33 + 17 * kind, kind - 3);
      power_on(1'b0, 0);
      watch(0, 1'b1);
      target_half += 5;
      case (kind)
        0: pulse_alarm(50.0);
        1: pulse_alarm(30000.0);
        2, 3, 4: begin
          pulse_alarm(5.0);
          repeat (40 + 15 * kind) @(posedge clk);
          #12 pulse_alarm(5.0);
        end
        default: begin
          talarm = 1'b1;
          settle_passes();
          talarm = 1'b0;
        end
      endcase
      settle_passes();
      check_count(kind >= 2 && kind <= 4 ? 2 : 1);
      check_served();
      check_result(held_code());
    end

    // Second alarm swept in 2.5 ns steps over the two cycles around the clearing of the first
  // one's flag, which comes on the fourth rising edge after the first alarm. Step 24 meets that
  // edge, so an earlier alarm joins the first pass and a later one gets a pass of its own.
    for (int step = 0; step < ClearSweep; step++) begin
      start_run(40, 5);
      power_on(1'b0, 0);
      watch(0, 1'b1);
      target_half = 52;
      @(posedge clk);
      #5 pulse_alarm(5.0);
      repeat (SyncCycles) @(posedge clk);
      #(40.0 + 2.5 * real'(step)) pulse_alarm(2.0);
      settle_passes();
      check_served();
      if (step < ClearEdgeStep) check_count(1);
      if (step > ClearEdgeStep) check_count(2);
      check_result(held_code());
    end

    // ready low while held, during a pass and with the clock stopped: the code stays and a
    // pass follows on its return
    for (int drop = 0; drop < PassDrops; drop++) begin
      for (int kind = 0; kind < 3; kind++) begin
        start_run(58, -4);
        power_on(1'b0, 0);
        watch(0, 1'b1);
        target_half = 75;
        offset_quarter = 3;
        if (kind > 0) pulse_alarm(5.0);
        repeat (PassDropAt[drop]) @(posedge clk);
        #8;
        if (kind == 2) clock_on = 1'b0;
        ready = 1'b0;
        #(300 + 97 * drop);
        ready = 1'b1;
        #40 clock_on = 1'b1;
        settle_passes();
        check_served();
        if (passes < 1) check_count(1);
        check_result(held_code());
      end
    end

    // Alarm with the clock stopped: busy rises at once and the pass runs when the clock returns
    for (int kind = 0; kind < 4; kind++) begin
      start_run(90 - 20 * kind, 2 * kind - 3);
      if (kind < 2) search_run();
      else begin
        power_on(1'b1, 30 + 30 * kind);
        raise_ready();
        repeat (5) @(negedge clk);
      end
      target_half += 9;
      #5 clock_on = 1'b0;
      #(200 + 50 * kind) pulse_alarm(kind % 2 == 0 ? 4.0 : 900.0);
      #1000;
      if (!busy) fail(CheckBusy, "busy low with an alarm pending and the clock stopped");
      if (passes != 0) fail(CheckPassCount, "pass before the clock returned");
      #3000 clock_on = 1'b1;
      settle_passes();
      check_count(1);
      check_served();
      check_result(held_code());
    end

    // Power-on resets at several points, one with an alarm pending, then a clean search
    for (int index = 0; index < Resets; index++) begin
      for (int pending = 0; pending < 2; pending++) begin
        start_run(25 + 9 * index, 4 - index);
        power_on(1'b0, 0);
        raise_ready();
        if (ResetAt[index] < 0) ready = 1'b0;
        repeat (ResetAt[index] < 0 ? -ResetAt[index] : ResetAt[index]) @(posedge clk);
        if (pending == 1) pulse_alarm(3.0);
        #(11 + 6 * index) por_n = 1'b0;
        #1;
        if (d != 0 || dh || done || swap || range_err || !rep_en || !busy)
          fail(CheckReset, "outputs not cleared at once by the power-on reset");
        ready = 1'b0;
        #30 por_n = 1'b1;
        passes = 0;
        alarm_times.delete();
        repeat (3) @(negedge clk);
        watch(0, 1'b1);
        settle_passes();
        check_count(0);
      end
    end

    // Seeded offsets and noise, and decisions that settle inside the sampling window
    for (int index = 0; index < NoisyRuns; index++) begin
      start_run(int'(random_word() % 127), int'(random_word() % 41) - 20);
      noise_quarters = 0.5 + real'(index % 4);
      late = index % 2 == 1;
      search_run();
      target_half = held_code() + int'(random_word() % 81) - 40;
      if (target_half < 10) target_half = 10;
      if (target_half > 116) target_half = 116;
      pulse_alarm(5.0);
      settle_passes();
      check_count(1);
      check_served();
      if (range_err) fail(CheckRange, "range_err after a pass in mid-range");
    end

    if (runs != PlannedRuns) begin
      $display("FAIL %0d runs made, %0d planned", runs, PlannedRuns);
      failures++;
    end
    foreach (failed_by_check[i])
      if (failed_by_check[i] > 0)
        $display("check %s failed in %0d of %0d runs", check_names[i], failed_by_check[i], runs);
    $display("logic bench: %0d runs, %0d passes followed", runs, total_passes);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
