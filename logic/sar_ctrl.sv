// Search logic of the tail-current trim code.
// After the power-on reset and the first rise of ready, we either restore the host's code (load)
// or run two binary searches, the second with the replica swapped, and hold the rounded mean of
// their codes in half-LSB steps on d and dh. From then on a temperature alarm, or ready returning
// after a dip, starts a background pass that walks the held code one half-LSB a step to the flip
// of each swap state and holds the rounded mean of the two flip codes.
module sar_ctrl (
    input  logic       clk,
    input  logic       por_n,
    input  logic       ready,
    input  logic       cmp,
    input  logic       talarm,
    input  logic       load,
    input  logic [5:0] code_in,
    input  logic       half_in,
    output logic [5:0] d,
    output logic       dh,
    output logic       swap,
    output logic       cmp_en,
    output logic       rep_en,
    output logic       done,
    output logic       busy,
    output logic       range_err
);

  // The replica is powered from reset, so the wait after ready only covers the reference and
  // the DAC. The pass wait covers the replica switch's turn-on, which is slow while the lanes
  // carry data, and the replica's settling.
  localparam logic [6:0] ReadyWaitCycles = 7'd16;
  localparam logic [6:0] PassWaitCycles = 7'd120;
  localparam logic [6:0] SwapCycles = 7'd4;

  // A decision takes five cycles: the code stands for two and a half, the comparator fires in
  // the low half of phase 2, and its answer passes two flops before the code moves at the end
  // of phase 4.
  localparam logic [2:0] FirePhase = 3'd2;
  localparam logic [2:0] LastPhase = 3'd4;

  typedef enum logic [3:0] {
    Start,
    Restart,
    Wait,
    Search,
    SearchSwap,
    Held,
    PassWait,
    PassWalk,
    PassSwap,
    PassMean
  } state_t;

  state_t     state;
  logic [1:0] ready_sync;
  logic [1:0] cmp_sync;
  logic [1:0] alarm_sync;
  logic       alarm_set;
  logic       alarm_ack;
  logic [6:0] count;
  logic [2:0] phase;
  logic [2:0] bit_index;
  logic [6:0] first_flip;
  logic [6:0] steps;
  logic       walk_up;
  logic       first_decision;
  logic       cmp_en_q;
  logic       rep_q;
  logic       busy_q;

  // ready comes from the analog reference: two flops before use
  wire ready_clear_n = ready && por_n;

  always_ff @(posedge clk or negedge ready_clear_n) begin
    if (!ready_clear_n) ready_sync <= 2'b00;
    else ready_sync <= {ready_sync[0], 1'b1};
  end

  wire ready_ok = ready_sync[1];

  // Alarm request. Each rising edge of talarm loads the inverse of the acknowledge, so an edge
  // while a request is pending changes nothing and an edge just after the acknowledge raises a
  // new request. No edge after the power-on reset is lost, and two edges never cancel.
  always_ff @(posedge talarm or negedge por_n) begin
    if (!por_n) alarm_set <= 1'b0;
    else alarm_set <= !alarm_ack;
  end

  always_ff @(posedge clk or negedge por_n) begin
    if (!por_n) begin
      alarm_sync <= 2'b00;
      cmp_sync   <= 2'b00;
    end else begin
      alarm_sync <= {alarm_sync[0], alarm_set};
      cmp_sync   <= {cmp_sync[0], cmp};
    end
  end

  wire pending = alarm_sync[1] != alarm_ack;

  // Decisions, from the second comparator flop only
  wire       above = swap ? !cmp_sync[1] : cmp_sync[1];
  wire       below = !above;
  wire [5:0] kept = above ? (d & ~(6'd1 << bit_index)) : d;
  wire [6:0] sum_rounded = {1'b0, first_flip[5:0]} + {1'b0, kept} + 7'd1;
  wire       search_rail = first_flip[5:0] == 6'd0 || first_flip[5:0] == 6'd63 ||
                           kept == 6'd0 || kept == 6'd63;

  // Pass walk on the half-LSB code
  wire [6:0] code = {d, dh};
  wire       step_up = first_decision ? below : walk_up;
  wire       moving = first_decision || (walk_up == below);
  wire       at_rail = step_up ? code == 7'd127 : code == 7'd0;
  wire [6:0] stepped = step_up ? code + 7'd1 : code - 7'd1;
  wire [6:0] flip = walk_up ? code - 7'd1 : code;

  // Rounded mean of the flips. Each flip f stands for a crossing at f + 1/2, so the mean is
  // (f1 + f2 + 1) / 2 and a tie (f1 + f2 even) is rounded up by a quarter LSB.
  wire [7:0] flip_sum = {1'b0, first_flip} + {1'b0, flip} + 8'd2;
  wire [6:0] mean = 7'(flip_sum >> 1);
  wire [6:0] toward_mean = code < first_flip ? code + 7'd1 : code - 7'd1;

  assign cmp_en = cmp_en_q && ready_ok;
  assign rep_en = ready_ok ? rep_q : !done;
  assign busy = busy_q || (alarm_set != alarm_ack) || (done && !ready_ok);

  always_ff @(posedge clk or negedge por_n) begin
    if (!por_n) begin
      state          <= Start;
      count          <= '0;
      phase          <= '0;
      bit_index      <= '0;
      first_flip     <= '0;
      steps          <= '0;
      walk_up        <= 1'b0;
      first_decision <= 1'b0;
      alarm_ack      <= 1'b0;
      d              <= '0;
      dh             <= 1'b0;
      swap           <= 1'b0;
      cmp_en_q       <= 1'b0;
      rep_q          <= 1'b1;
      busy_q         <= 1'b1;
      done           <= 1'b0;
      range_err      <= 1'b0;
    end else if (!ready_ok) begin
      // Dip: the code stays, and a pass or the power-up wait follows when ready returns
      cmp_en_q <= 1'b0;
      swap     <= 1'b0;
      count    <= '0;
      phase    <= '0;
      rep_q    <= 1'b1;
      busy_q   <= 1'b1;
      if (done) state <= PassWait;
      else if (state != Start) state <= Restart;
    end else begin
      case (state)
        Start, Restart: begin
          count <= '0;
          if (load && state == Start) begin
            d    <= code_in;
            dh   <= half_in;
            done <= 1'b1;
            if (pending) state <= PassWait;
            else begin
              state  <= Held;
              rep_q  <= 1'b0;
              busy_q <= 1'b0;
            end
          end else begin
            state <= Wait;
            d     <= 6'b100000;
            dh    <= 1'b0;
          end
        end

        // Start or Restart takes the first cycle of the wait
        Wait: begin
          count <= count + 1'b1;
          if (count == ReadyWaitCycles - 7'd2) begin
            state     <= Search;
            phase     <= '0;
            bit_index <= 3'd5;
          end
        end

        Search: begin
          phase    <= phase + 1'b1;
          cmp_en_q <= phase == FirePhase - 3'd1;
          if (phase == LastPhase) begin
            phase <= '0;
            if (bit_index != 3'd0) begin
              bit_index <= bit_index - 1'b1;
              d         <= kept | (6'd1 << (bit_index - 1'b1));
            end else if (!swap) begin
              first_flip <= {1'b0, kept};
              state      <= SearchSwap;
              count      <= '0;
              swap       <= 1'b1;
              d          <= 6'b100000;
            end else begin
              {d, dh}   <= sum_rounded;
              done      <= 1'b1;
              range_err <= search_rail;
              swap      <= 1'b0;
              count     <= '0;
              if (pending) state <= PassWait;
              else begin
                state  <= Held;
                rep_q  <= 1'b0;
                busy_q <= 1'b0;
              end
            end
          end
        end

        SearchSwap: begin
          count <= count + 1'b1;
          if (count == SwapCycles - 7'd1) begin
            state     <= Search;
            phase     <= '0;
            bit_index <= 3'd5;
          end
        end

        Held: begin
          count <= '0;
          if (pending) begin
            state  <= PassWait;
            rep_q  <= 1'b1;
            busy_q <= 1'b1;
          end
        end

        // The acknowledge follows busy_q by one cycle, so busy cannot glitch low between them
        PassWait: begin
          count <= count + 1'b1;
          if (count == 7'd0) begin
            alarm_ack <= alarm_sync[1];
            steps     <= '0;
          end
          if (count == PassWaitCycles - 7'd1) begin
            state          <= PassWalk;
            phase          <= '0;
            first_decision <= 1'b1;
          end
        end

        PassWalk: begin
          phase    <= phase + 1'b1;
          cmp_en_q <= phase == FirePhase - 3'd1;
          if (phase == LastPhase) begin
            phase          <= '0;
            first_decision <= 1'b0;
            if (first_decision) walk_up <= below;
            if (moving) begin
              if (at_rail) begin
                range_err <= 1'b1;
                swap      <= 1'b0;
                count     <= '0;
                if (pending) state <= PassWait;
                else begin
                  state  <= Held;
                  rep_q  <= 1'b0;
                  busy_q <= 1'b0;
                end
              end else begin
                {d, dh} <= stepped;
                steps   <= steps + 1'b1;
                if (steps == 7'd127) begin
                  range_err <= 1'b1;
                  swap      <= 1'b0;
                  count     <= '0;
                  if (pending) state <= PassWait;
                  else begin
                    state  <= Held;
                    rep_q  <= 1'b0;
                    busy_q <= 1'b0;
                  end
                end
              end
            end else if (!swap) begin
              first_flip <= flip;
              swap       <= 1'b1;
              state      <= PassSwap;
              count      <= '0;
            end else begin
              // first_flip holds the mean from here
              first_flip <= mean;
              swap       <= 1'b0;
              state      <= PassMean;
            end
          end
        end

        PassSwap: begin
          count <= count + 1'b1;
          if (count == SwapCycles - 7'd1) begin
            state          <= PassWalk;
            phase          <= '0;
            first_decision <= 1'b1;
          end
        end

        // Walk to the mean at the pass's step period, without decisions
        PassMean: begin
          phase <= phase == LastPhase ? '0 : phase + 1'b1;
          if (code == first_flip) begin
            range_err <= 1'b0;
            count     <= '0;
            if (pending) state <= PassWait;
            else begin
              state  <= Held;
              rep_q  <= 1'b0;
              busy_q <= 1'b0;
            end
          end else if (phase == LastPhase) begin
            {d, dh} <= toward_mean;
            steps   <= steps + 1'b1;
            if (steps == 7'd127) begin
              range_err <= 1'b1;
              count     <= '0;
              if (pending) state <= PassWait;
              else begin
                state  <= Held;
                rep_q  <= 1'b0;
                busy_q <= 1'b0;
              end
            end
          end
        end

        default: state <= Start;
      endcase
    end
  end

endmodule
