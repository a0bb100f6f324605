// ----------------------------------------------------------------------------
// lna_sequencer.sv    go/no-go gain test sequencer
// ----------------------------------------------------------------------------

module lna_sequencer (
  input  logic clk,
  input  logic test_en,
  input  logic test_start,
  input  logic cmp,
  output logic tone_on,
  output logic shunt_on,
  output logic bias_on,
  output logic pass,
  output logic done
);

  // ------------------------------------------------------------ phase lengths
  localparam logic [3:0] WARMUP_CYCLES = 4'd4;
  localparam logic [3:0] SETTLE_CYCLES = 4'd8;
  localparam logic [3:0] SAMPLE_CYCLES = 4'd2;

  typedef enum logic [2:0] {
    IDLE,
    WARMUP,
    TONE_SETTLE,
    TONE_SAMPLE,
    BREAK,
    SHUNT_SETTLE,
    SHUNT_SAMPLE,
    FINISHED
  } state_t;

  state_t     state, state_next;
  logic [3:0] count, count_next;
  logic       reset_sync, rst_n;
  logic       start_meta, start_synced, start_last;
  logic       cmp_meta, cmp_synced;
  logic       tone_on_q, shunt_on_q, bias_on_q, pass_q, done_q;
  logic       start_edge;
  logic       on_sample, on_sample_next;
  logic       pass_next, done_next;

  // ------------------------------------------------------------ reset
  // test_en low clears everything at once, release is synchronised
  always_ff @(posedge clk or negedge test_en) begin
    if (!test_en) begin
      reset_sync <= 1'b0;
      rst_n      <= 1'b0;
    end else begin
      reset_sync <= 1'b1;
      rst_n      <= reset_sync;
    end
  end

  // ------------------------------------------------------------ synchronisers
  // The start chain resets high, as if test_start were already asserted, so
  // a level held through reset release is never taken for a rising edge.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start_meta   <= 1'b1;
      start_synced <= 1'b1;
      start_last   <= 1'b1;
      cmp_meta     <= 1'b0;
      cmp_synced   <= 1'b0;
    end else begin
      start_meta   <= test_start;
      start_synced <= start_meta;
      start_last   <= start_synced;
      cmp_meta     <= cmp;
      cmp_synced   <= cmp_meta;
    end
  end

  assign start_edge = start_synced & ~start_last;

  // ------------------------------------------------------------ next state
  always_comb begin
    state_next     = state;
    count_next     = count;
    on_sample_next = on_sample;
    pass_next      = pass_q;
    done_next      = done_q;

    if (count != 4'd0)
      count_next = count - 4'd1;

    case (state)
      IDLE, FINISHED: begin
        if (start_edge) begin
          state_next = WARMUP;
          count_next = WARMUP_CYCLES - 4'd1;
          pass_next  = 1'b0;
          done_next  = 1'b0;
        end
      end

      WARMUP: begin
        if (count == 4'd0) begin
          state_next = TONE_SETTLE;
          count_next = SETTLE_CYCLES - 4'd1;
        end
      end

      TONE_SETTLE: begin
        if (count == 4'd0) begin
          state_next = TONE_SAMPLE;
          count_next = SAMPLE_CYCLES - 4'd1;
        end
      end

      TONE_SAMPLE: begin
        if (count == 4'd0) begin
          state_next     = BREAK;
          on_sample_next = cmp_synced;
        end
      end

      // one cycle with both switches open, so their drivers never overlap
      BREAK: begin
        state_next = SHUNT_SETTLE;
        count_next = SETTLE_CYCLES - 4'd1;
      end

      SHUNT_SETTLE: begin
        if (count == 4'd0) begin
          state_next = SHUNT_SAMPLE;
          count_next = SAMPLE_CYCLES - 4'd1;
        end
      end

      SHUNT_SAMPLE: begin
        if (count == 4'd0) begin
          state_next = FINISHED;
          pass_next  = on_sample & ~cmp_synced;
          done_next  = 1'b1;
        end
      end

      default: begin
        state_next = IDLE;
        count_next = 4'd0;
      end
    endcase
  end

  // ------------------------------------------------------------ registers
  // The switch controls are flops decoded from the next state, so they
  // never glitch when several state bits change together.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= IDLE;
      count      <= 4'd0;
      on_sample  <= 1'b0;
      pass_q     <= 1'b0;
      done_q     <= 1'b0;
      tone_on_q  <= 1'b0;
      shunt_on_q <= 1'b0;
      bias_on_q  <= 1'b0;
    end else begin
      state      <= state_next;
      count      <= count_next;
      on_sample  <= on_sample_next;
      pass_q     <= pass_next;
      done_q     <= done_next;
      tone_on_q  <= (state_next == TONE_SETTLE)  || (state_next == TONE_SAMPLE);
      shunt_on_q <= (state_next == SHUNT_SETTLE) || (state_next == SHUNT_SAMPLE);
      bias_on_q  <= 1'b1;
    end
  end

  // ------------------------------------------------------------ outputs
  // Gating with test_en opens the switches without waiting for a clock and
  // keeps the outputs known before the first edge after power-up.
  assign tone_on  = tone_on_q  & test_en;
  assign shunt_on = shunt_on_q & test_en;
  assign bias_on  = bias_on_q  & test_en;
  assign pass     = pass_q     & test_en;
  assign done     = done_q     & test_en;

endmodule
