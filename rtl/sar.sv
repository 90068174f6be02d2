// Start-up calibration search for the tune DAC code.
//
// A rising cal_en starts a six-bit successive approximation. For each bit the trial code goes to the DAC
// while the replica's capacitor is reset, the replica integrates for six cycles with a one-cycle hold at
// the chop, and in the decide cycle the comparator is connected to the held capacitor (sample) and
// strobed half a cycle later, on the falling clock edge; a crossing (Gm too high) clears the trial bit.
// The result register drives the DAC whenever no search runs, so an abort (cal_en low) leaves the last
// complete result in place; done rises with a result and falls with cal_en.

`timescale 1ns / 1ps

module sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_en,
    input  logic       cmp,
    output logic [5:0] code,
    output logic       rst,
    output logic       integrate,
    output logic       chop,
    output logic       sample,
    output logic       strobe,
    output logic       done
);

  localparam logic [5:0] RESET_CODE = 6'd32;

  typedef enum logic [2:0] {
    IDLE,
    CLEAR,
    FIRST_HALF,
    HOLD,
    SECOND_HALF,
    DECIDE
  } state_t;

  // Cycles spent in each phase of one bit
  localparam int CLEAR_CYCLES = 2;
  localparam int HALF_CYCLES = 3;

  state_t state, state_next;
  logic [1:0] count, count_next;
  logic [2:0] bit_index, bit_index_next;
  logic [5:0] trial, trial_next;
  logic [5:0] result, result_next;
  logic done_next;

  // cal_en synchroniser and edge detect
  logic [1:0] cal_sync;
  logic cal_seen;
  wire cal = cal_sync[1];
  wire cal_rise = cal & ~cal_seen;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cal_sync <= 2'b00;
      cal_seen <= 1'b0;
    end else begin
      cal_sync <= {cal_sync[0], cal_en};
      cal_seen <= cal;
    end
  end

  // Search sequence
  always_comb begin
    state_next = state;
    count_next = count;
    bit_index_next = bit_index;
    trial_next = trial;
    result_next = result;
    done_next = done & cal;

    if (!cal) begin
      state_next = IDLE;
    end else begin
      case (state)
        IDLE: begin
          if (cal_rise) begin
            state_next = CLEAR;
            count_next = 2'd0;
            bit_index_next = 3'd5;
            trial_next = 6'b100000;
            done_next = 1'b0;
          end
        end
        CLEAR: begin
          count_next = count + 2'd1;
          if (count == 2'(CLEAR_CYCLES - 1)) begin
            state_next = FIRST_HALF;
            count_next = 2'd0;
          end
        end
        FIRST_HALF: begin
          count_next = count + 2'd1;
          if (count == 2'(HALF_CYCLES - 1)) begin
            state_next = HOLD;
            count_next = 2'd0;
          end
        end
        HOLD: state_next = SECOND_HALF;
        SECOND_HALF: begin
          count_next = count + 2'd1;
          if (count == 2'(HALF_CYCLES - 1)) begin
            state_next = DECIDE;
            count_next = 2'd0;
          end
        end
        DECIDE: begin
          // The comparator says the replica crossed its threshold: the trial Gm is too high.
          if (cmp) trial_next[bit_index] = 1'b0;
          if (bit_index == 3'd0) begin
            state_next = IDLE;
            result_next = trial_next;
            done_next = 1'b1;
          end else begin
            state_next = CLEAR;
            bit_index_next = bit_index - 3'd1;
            trial_next[bit_index-3'd1] = 1'b1;
          end
        end
        default: state_next = IDLE;
      endcase
    end
  end

  // State, done and result on the free-running clock
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      count <= 2'd0;
      bit_index <= 3'd5;
      result <= RESET_CODE;
      done <= 1'b0;
    end else begin
      state <= state_next;
      count <= count_next;
      bit_index <= bit_index_next;
      result <= result_next;
      done <= done_next;
    end
  end

  // Trial code, loaded only while a search runs
  wire searching_next = state_next != IDLE;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) trial <= RESET_CODE;
    else if (searching_next || state != IDLE) trial <= trial_next;
  end

  // Registered controls, so the analog switches see no decoding glitch
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code <= RESET_CODE;
      rst <= 1'b1;
      integrate <= 1'b0;
      chop <= 1'b0;
      sample <= 1'b0;
    end else begin
      code <= searching_next ? trial_next : result_next;
      rst <= state_next == IDLE || state_next == CLEAR;
      integrate <= state_next == FIRST_HALF || state_next == SECOND_HALF;
      chop <= state_next == HOLD || state_next == SECOND_HALF || state_next == DECIDE;
      sample <= state_next == DECIDE;
    end
  end

  // The strobe comes half a cycle after integration stops, so the comparator's preamp has settled on
  // the held capacitor when the latch decides; the decision is read at the end of the same cycle.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) strobe <= 1'b0;
    else strobe <= state == DECIDE;
  end

endmodule
