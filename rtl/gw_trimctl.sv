`timescale 1ns / 1ps

module gw_trimctl #(
    parameter int unsigned RESET_CYCLES = 4,
    parameter int unsigned SETTLE_CYCLES = 8,
    parameter int unsigned PULSE_CYCLES = 2,
    parameter int unsigned WAIT_CYCLES = 4,
    parameter logic [3:0] DEFAULT_CODE = 4'd8
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test,
    input  logic       flag,
    output logic [3:0] trim,
    output logic       inj_p,
    output logic       inj_n,
    output logic       sensor_rst,
    output logic [3:0] code,
    output logic       done,
    output logic       fail
);

  typedef enum logic [2:0] {
    IDLE,
    CLEAR,
    SETTLE,
    PULSE,
    WAIT,
    FINISH,
    HOLD
  } state_t;

  localparam logic [3:0] LAST_CODE = 4'd15;

  state_t     state;
  logic [4:0] count;
  logic [3:0] search_code;
  logic [3:0] held_code;
  logic       n_leg;
  logic       p_hit;

  // synchronisers
  logic flag_meta, flag_sync;
  logic test_meta, test_sync;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      flag_meta <= 1'b0;
      flag_sync <= 1'b0;
      test_meta <= 1'b0;
      test_sync <= 1'b0;
    end else begin
      flag_meta <= flag;
      flag_sync <= flag_meta;
      test_meta <= test;
      test_sync <= test_meta;
    end
  end

  // search
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= IDLE;
      count       <= '0;
      search_code <= '0;
      held_code   <= DEFAULT_CODE;
      n_leg       <= 1'b0;
      p_hit       <= 1'b0;
      trim        <= DEFAULT_CODE;
      inj_p       <= 1'b0;
      inj_n       <= 1'b0;
      sensor_rst  <= 1'b0;
      done        <= 1'b0;
      fail        <= 1'b0;
    end else if (!test_sync) begin
      // leaving test mode aborts a search and keeps the held code
      state      <= IDLE;
      trim       <= held_code;
      inj_p      <= 1'b0;
      inj_n      <= 1'b0;
      sensor_rst <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          search_code <= '0;
          trim        <= '0;
          n_leg       <= 1'b0;
          p_hit       <= 1'b0;
          done        <= 1'b0;
          fail        <= 1'b0;
          sensor_rst  <= 1'b1;
          count       <= 5'(RESET_CYCLES - 1);
          state       <= CLEAR;
        end

        CLEAR: begin
          if (count != 0) begin
            count <= count - 1'b1;
          end else begin
            sensor_rst <= 1'b0;
            count      <= 5'(SETTLE_CYCLES - 1);
            state      <= SETTLE;
          end
        end

        // the flag must be low before every pulse
        SETTLE: begin
          if (count != 0) begin
            count <= count - 1'b1;
          end else if (flag_sync) begin
            fail       <= 1'b1;
            held_code  <= LAST_CODE;
            sensor_rst <= 1'b1;
            count      <= 5'(RESET_CYCLES - 1);
            state      <= FINISH;
          end else begin
            inj_p <= !n_leg;
            inj_n <= n_leg;
            count <= 5'(PULSE_CYCLES - 1);
            state <= PULSE;
          end
        end

        PULSE: begin
          if (count != 0) begin
            count <= count - 1'b1;
          end else begin
            inj_p <= 1'b0;
            inj_n <= 1'b0;
            count <= 5'(WAIT_CYCLES - 1);
            state <= WAIT;
          end
        end

        // sample on the edge that asserts the sensor reset
        WAIT: begin
          if (count != 0) begin
            count <= count - 1'b1;
          end else begin
            sensor_rst <= 1'b1;
            count      <= 5'(RESET_CYCLES - 1);
            if (!n_leg) begin
              p_hit <= flag_sync;
              n_leg <= 1'b1;
              state <= CLEAR;
            end else if (p_hit && flag_sync) begin
              held_code <= search_code;
              state     <= FINISH;
            end else if (search_code == LAST_CODE) begin
              fail      <= 1'b1;
              held_code <= LAST_CODE;
              state     <= FINISH;
            end else begin
              search_code <= search_code + 1'b1;
              trim        <= search_code + 1'b1;
              n_leg       <= 1'b0;
              p_hit       <= 1'b0;
              state       <= CLEAR;
            end
          end
        end

        FINISH: begin
          if (count != 0) begin
            count <= count - 1'b1;
          end else begin
            sensor_rst <= 1'b0;
            trim       <= held_code;
            done       <= 1'b1;
            state      <= HOLD;
          end
        end

        HOLD: trim <= held_code;

        default: state <= IDLE;
      endcase
    end
  end

  assign code = held_code;

endmodule
