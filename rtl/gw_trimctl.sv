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
    input  logic [3:0] code_in,
    input  logic       code_valid,
    output logic [3:0] trim,
    output logic       inj_p,
    output logic       inj_n,
    output logic       sensor_rst,
    output logic [3:0] code,
    output logic       done,
    output logic       fail,
    output logic       flag_at_entry
);

  typedef enum logic [2:0] {
    IDLE,
    CLEAR,
    SETTLE,
    PULSE,
    WAIT,
    FINISH,
    HOLD,
    LEAVE
  } state_t;

  localparam logic [3:0] LAST_CODE = 4'd15;

  state_t     state;
  logic [4:0] count;
  logic [3:0] search_code;
  logic [3:0] held_code;
  logic [3:0] trim_reg;
  logic       loaded;
  logic       n_leg;
  logic       p_hit;
  logic       miss;
  logic       inj_p_reg;
  logic       inj_n_reg;
  logic [3:0] reset_code;

  // stored code
  assign reset_code = code_valid ? code_in : DEFAULT_CODE;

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
      state         <= IDLE;
      count         <= '0;
      search_code   <= '0;
      held_code     <= DEFAULT_CODE;
      trim_reg      <= DEFAULT_CODE;
      loaded        <= 1'b0;
      n_leg         <= 1'b0;
      p_hit         <= 1'b0;
      miss          <= 1'b0;
      inj_p_reg     <= 1'b0;
      inj_n_reg     <= 1'b0;
      sensor_rst    <= 1'b0;
      done          <= 1'b0;
      fail          <= 1'b0;
      flag_at_entry <= 1'b0;
    end else if (!loaded) begin
      loaded    <= 1'b1;
      held_code <= reset_code;
      trim_reg  <= reset_code;

    // TEST low on the first synchroniser stage ends any test state. The trim lines move on the
    // edge that asserts the reset, as everywhere in the search, and the reset clears whatever
    // the last pulse set before the sensor is armed in service.
    end else if (!test_meta && state != IDLE && state != LEAVE) begin
      trim_reg   <= held_code;
      inj_p_reg  <= 1'b0;
      inj_n_reg  <= 1'b0;
      sensor_rst <= 1'b1;
      count      <= 5'(RESET_CYCLES - 1);
      state      <= LEAVE;

    end else begin
      case (state)
        IDLE: begin
          if (test_sync && test_meta) begin
            done          <= 1'b0;
            fail          <= 1'b0;
            flag_at_entry <= flag_sync;
            sensor_rst    <= 1'b1;
            count         <= 5'(RESET_CYCLES - 1);
            n_leg         <= 1'b0;
            p_hit         <= 1'b0;
            if (flag_sync) begin
              miss        <= 1'b1;
              search_code <= LAST_CODE;
              trim_reg    <= LAST_CODE;
              state       <= FINISH;
            end else begin
              miss        <= 1'b0;
              search_code <= '0;
              trim_reg    <= '0;
              state       <= CLEAR;
            end
          end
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

        // flag must be low before every pulse
        SETTLE: begin
          if (count != 0) begin
            count <= count - 1'b1;
          end else if (flag_sync) begin
            miss        <= 1'b1;
            search_code <= LAST_CODE;
            trim_reg    <= LAST_CODE;
            sensor_rst  <= 1'b1;
            count       <= 5'(RESET_CYCLES - 1);
            state       <= FINISH;
          end else begin
            inj_p_reg <= !n_leg;
            inj_n_reg <= n_leg;
            count     <= 5'(PULSE_CYCLES - 1);
            state     <= PULSE;
          end
        end

        PULSE: begin
          if (count != 0) begin
            count <= count - 1'b1;
          end else begin
            inj_p_reg <= 1'b0;
            inj_n_reg <= 1'b0;
            count     <= 5'(WAIT_CYCLES - 1);
            state     <= WAIT;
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
              state <= FINISH;
            end else if (search_code == LAST_CODE) begin
              miss  <= 1'b1;
              state <= FINISH;
            end else begin
              search_code <= search_code + 1'b1;
              trim_reg    <= search_code + 1'b1;
              n_leg       <= 1'b0;
              p_hit       <= 1'b0;
              state       <= CLEAR;
            end
          end
        end

        // the result is taken only once the last flag has been cleared
        FINISH: begin
          if (count != 0) begin
            count <= count - 1'b1;
          end else begin
            sensor_rst <= 1'b0;
            held_code  <= search_code;
            fail       <= miss;
            done       <= 1'b1;
            state      <= HOLD;
          end
        end

        HOLD: ;

        LEAVE: begin
          if (count != 0) begin
            count <= count - 1'b1;
          end else begin
            sensor_rst <= 1'b0;
            state      <= IDLE;
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

  // The stored code reaches TRIM and CODE while rst_n is low and until the first clock edge
  // has loaded it, so a part in service is never at DEFAULT_CODE when it has a stored code.
  assign trim = loaded ? trim_reg : reset_code;
  assign code = loaded ? held_code : reset_code;

  // The injector is gated by the first synchroniser stage, so no pulse leaves the block after
  // the edge that samples TEST low, one edge before the search is abandoned. When that stage
  // falls on the edge that starts a pulse, the gate can pass a runt of a few tens of ps, and
  // the reset that follows clears anything it could set.
  assign inj_p = inj_p_reg & test_meta;
  assign inj_n = inj_n_reg & test_meta;

endmodule
