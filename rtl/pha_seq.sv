`timescale 1ns / 1ps

module pha_seq #(
    parameter int HOLD_AT   = 86,
    parameter int STROBE_AT = 94,
    parameter int RANGE_AT  = 95,
    parameter int VALID_AT  = 127,
    parameter int RECOVERY  = 1920
) (
    input  logic clk,
    input  logic rst_n,
    input  logic trig,
    input  logic manual,
    input  logic man_range,
    input  logic cmp,
    output logic hold,
    output logic strobe,
    output logic sel,
    output logic range,
    output logic valid
);

  typedef enum logic [1:0] {
    IDLE,
    COUNT,
    DONE
  } state_t;

  state_t     state;
  logic       trig_meta;
  logic       trig_sync;
  logic       trig_fall_meta;
  logic       early;
  logic       hold_rise;
  logic       hold_fall;
  logic [7:0] count;
  logic       trig_last;
  logic       trig_edge;
  logic       trig_rise;
  logic       recovered;

  localparam int REST_BITS = $clog2(RECOVERY + 1);
  localparam logic [REST_BITS-1:0] REST_FULL = REST_BITS'(RECOVERY);
  logic [REST_BITS-1:0] rest;

  // trig synchroniser
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trig_meta <= 1'b0;
      trig_sync <= 1'b0;
    end else begin
      trig_meta <= trig;
      trig_sync <= trig_meta;
    end
  end

  // trig also sampled on the falling edge: when that edge saw trig before the
  // rising edge did, the hold is taken half a period early, which halves the
  // spread of the hold instant against an asynchronous charge
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) trig_fall_meta <= 1'b0;
    else trig_fall_meta <= trig;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) early <= 1'b0;
    else if (!trig_meta && trig) early <= trig_fall_meta;
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) hold_fall <= 1'b0;
    else hold_fall <= early && state != IDLE && trig_sync && (count + 8'd1 >= 8'(HOLD_AT));
  end

  assign hold = hold_rise | hold_fall;

  // recovery count: every synchronised trig edge, accepted or ignored, and
  // reset load it, and a rising trig is taken only once it has run out, so
  // trig edges closer than RECOVERY clk periods are ignored
  assign trig_edge = trig_sync ^ trig_last;
  assign trig_rise = trig_sync && !trig_last;
  assign recovered = rest == '0;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trig_last <= 1'b0;
      rest      <= REST_FULL;
    end else begin
      trig_last <= trig_sync;
      if (trig_edge) rest <= REST_FULL - 1'b1;
      else if (!recovered) rest <= rest - 1'b1;
    end
  end

  // the count starts at the edge that first samples trig, so the
  // synchroniser's two edges are counts 0 and 1
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state  <= IDLE;
      count  <= '0;
      hold_rise <= 1'b0;
      strobe <= 1'b0;
      sel    <= 1'b0;
      valid  <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          if (trig_rise && recovered) begin
            state <= COUNT;
            count <= 8'd2;
          end
        end

        COUNT: begin
          if (!trig_sync) begin
            state     <= IDLE;
            hold_rise <= 1'b0;
            strobe    <= 1'b0;
            valid     <= 1'b0;
          end else begin
            count     <= count + 8'd1;
            hold_rise <= (count + 8'd1 >= 8'(HOLD_AT));
            strobe <= (count + 8'd1 == 8'(STROBE_AT));
            if (count + 8'd1 == 8'(RANGE_AT)) sel <= manual ? man_range : cmp;
            if (count + 8'd1 == 8'(VALID_AT)) begin
              valid <= 1'b1;
              state <= DONE;
            end
          end
        end

        DONE: begin
          if (!trig_sync) begin
            state     <= IDLE;
            hold_rise <= 1'b0;
            valid     <= 1'b0;
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

  assign range = sel;

endmodule
