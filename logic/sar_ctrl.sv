// Power-up search of the tail-current trim code.
// After ready has been high for 30 cycles, we run a binary search from the MSB at three
// cycles a bit, firing the comparator on the third. A second search follows with the
// replica swapped and the comparator's answer inverted, and the rounded mean of the two
// codes is held in half-LSB steps on d and dh. done then rises and the comparator stays idle.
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

  // interface stub: talarm is not served yet
  wire unused_talarm = talarm;
  assign rep_en = !done;
  assign busy = !done;
  assign range_err = 1'b0;

  localparam logic [4:0] SettleCycles = 5'd30;
  localparam logic [4:0] SwapCycles = 5'd4;

  typedef enum logic [2:0] {
    Idle,
    Settle,
    Search,
    Swap,
    Hold
  } state_t;

  state_t     state;
  logic [1:0] ready_sync;
  logic [4:0] count;
  logic [1:0] phase;
  logic [2:0] bit_index;
  logic [5:0] trial;
  logic [5:0] first_code;
  logic [6:0] sum_rounded;

  // ready comes from the analog reference: two flops before use
  always_ff @(posedge clk or negedge ready or negedge por_n) begin
    if (!ready || !por_n) ready_sync <= 2'b00;
    else ready_sync <= {ready_sync[0], 1'b1};
  end

  wire reset_n = ready_sync[1];

  // cmp is read only on the edge after the gated comparator clock has fired
  wire above = swap ? !cmp : cmp;
  wire [5:0] kept = above ? (trial & ~(6'd1 << bit_index)) : trial;

  assign sum_rounded = {1'b0, first_code} + {1'b0, kept} + 7'd1;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state      <= Idle;
      count      <= '0;
      phase      <= '0;
      bit_index  <= '0;
      trial      <= '0;
      first_code <= '0;
      d          <= '0;
      dh         <= 1'b0;
      swap       <= 1'b0;
      cmp_en     <= 1'b0;
      done       <= 1'b0;
    end else begin
      case (state)
        Idle: begin
          if (load) begin
            state <= Hold;
            d     <= code_in;
            dh    <= half_in;
            done  <= 1'b1;
          end else
          state <= Settle;
          count <= '0;
          trial <= 6'b100000;
          d     <= 6'b100000;
        end

        Settle: begin
          if (count == SettleCycles - 5'd2) begin
            state     <= Search;
            phase     <= '0;
            bit_index <= 3'd5;
          end
          count <= count + 1'b1;
        end

        Search: begin
          phase  <= phase + 1'b1;
          cmp_en <= (phase == 2'd1);
          if (phase == 2'd2) begin
            phase <= '0;
            if (bit_index == 3'd0) begin
              if (!swap) begin
                first_code <= kept;
                state      <= Swap;
                count      <= '0;
                swap       <= 1'b1;
                trial      <= 6'b100000;
                d          <= 6'b100000;
              end else begin
                state <= Hold;
                swap  <= 1'b0;
                d     <= sum_rounded[6:1];
                dh    <= sum_rounded[0];
                done  <= 1'b1;
              end
            end else begin
              bit_index <= bit_index - 1'b1;
              trial     <= kept | (6'd1 << (bit_index - 1'b1));
              d         <= kept | (6'd1 << (bit_index - 1'b1));
            end
          end
        end

        Swap: begin
          count <= count + 1'b1;
          if (count == SwapCycles - 5'd1) begin
            state     <= Search;
            phase     <= '0;
            bit_index <= 3'd5;
          end
        end

        Hold: begin
          cmp_en <= 1'b0;
        end

        default: state <= Idle;
      endcase
    end
  end

endmodule
