// Capacitor bank band selection by successive approximation on a counted VCO frequency.

`timescale 1ns/1ps

module band_select #(
  parameter int SETTLE_CYCLES = 8,   // clk_ref cycles after every code change
  parameter int COUNT_BITS    = 14
) (
  input  logic        clk_ref,
  input  logic        rst_n,
  input  logic        cal_start,
  input  logic        mid_ready,
  input  logic        count_clk,
  input  logic [11:0] target,
  input  logic [1:0]  window,
  input  logic [3:0]  bank_manual,
  input  logic        manual,
  output logic [3:0]  bank,
  output logic        hold_mid,
  output logic        cal_busy,
  output logic        cal_done,
  output logic [COUNT_BITS-1:0] last_count  // count of the last window, for test
);

  localparam int TIMER_BITS   = $clog2(SETTLE_CYCLES > 256 ? SETTLE_CYCLES : 256) + 1;
  localparam int DRAIN_CYCLES = 16;  // gate close seen back in clk_ref, for count_clk above 9 MHz

  typedef enum logic [2:0] {IDLE, WAIT_MID, SETTLE, GATE, DRAIN} state_t;
  typedef enum logic [1:0] {SEARCH, CHECK_LOW, CHECK_HIGH} phase_t;

  logic                  gate;
  logic                  gate_open;
  logic [COUNT_BITS-1:0] count;

  // COUNT_CLK DOMAIN

  // The count restarts at 1 on the first edge of an open gate, so opening the gate also clears it.
  // Reset release is not synchronized to count_clk. The gate stays low for many clk_ref cycles
  // after reset, so these flops do not change while it is released.
  // The counter is split so that no carry crosses all of it in one count_clk cycle. The low part
  // counts every edge, and a registered flag one edge ahead of its wrap steps the high part. Twelve
  // bits hold the longest window (256 clk_ref cycles) up to 640 MHz, and a sticky overflow flag
  // saturates the reading.
  localparam int LOW_BITS  = 4;
  localparam int HIGH_BITS = 8;

  logic [1:0]           gate_sync;
  logic [LOW_BITS-1:0]  count_low;
  logic [HIGH_BITS-1:0] count_high;
  logic                 low_full;   // count_low is all ones
  logic                 overflow;

  always_ff @(posedge count_clk or negedge rst_n) begin
    if (!rst_n) begin
      gate_sync  <= '0;
      gate_open  <= 1'b0;
      count_low  <= '0;
      count_high <= '0;
      low_full   <= 1'b0;
      overflow   <= 1'b0;
    end else begin
      gate_sync <= {gate_sync[0], gate};
      gate_open <= gate_sync[1];
      if (gate_sync[1]) begin
        if (!gate_open) begin
          count_low  <= LOW_BITS'(1);
          count_high <= '0;
          low_full   <= 1'b0;
          overflow   <= 1'b0;
        end else begin
          count_low <= count_low + 1'b1;
          low_full  <= count_low == LOW_BITS'((1 << LOW_BITS) - 2);
          if (low_full) begin
            count_high <= count_high + 1'b1;
            if (count_high == '1)
              overflow <= 1'b1;
          end
        end
      end
    end
  end

  assign count = overflow ? '1 : COUNT_BITS'({count_high, count_low});

  // CLK_REF SYNCHRONIZERS

  logic [2:0] start_sync;
  logic [1:0] ready_sync;
  logic [1:0] open_sync;
  logic       start_edge;

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      start_sync <= '0;
      ready_sync <= '0;
      open_sync  <= '0;
    end else begin
      start_sync <= {start_sync[1:0], cal_start};
      ready_sync <= {ready_sync[0], mid_ready};
      open_sync  <= {open_sync[0], gate_open};
    end
  end

  assign start_edge = start_sync[1] & ~start_sync[2];

  // MEASUREMENT

  // The count is read only once open_sync shows the gate closed, when it no longer changes. A
  // gate still seen open at the end of the drain wait means count_clk stopped with the gate open,
  // and that window reads zero.
  logic [COUNT_BITS-1:0] measured;
  logic [COUNT_BITS-1:0] error;
  logic                  above;
  logic                  open_seen;

  assign measured = (open_seen && !open_sync[1]) ? count : '0;  // zero when count_clk never ran

  always_comb begin
    above    = {measured, 1'b0} > (COUNT_BITS + 1)'(target);
    error    = (measured > COUNT_BITS'(target)) ? measured - COUNT_BITS'(target)
                                                : COUNT_BITS'(target) - measured;
  end

  // SEARCH STATE MACHINE

  state_t                state;
  phase_t                phase;
  logic [3:0]            code;
  logic [3:0]            result;
  logic [1:0]            trial_bit;
  logic [TIMER_BITS-1:0] timer;
  logic [COUNT_BITS-1:0] error_low;
  logic                  busy;
  logic                  done;

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      state     <= IDLE;
      phase     <= SEARCH;
      code      <= 4'b1000;  // mid band until calibrated
      result    <= '0;
      trial_bit <= '0;
      timer     <= '0;
      error_low <= '0;
      gate      <= 1'b0;
      open_seen <= 1'b0;
      busy      <= 1'b0;
      done      <= 1'b0;
      last_count <= '0;
    end else begin
      case (state)
        IDLE: begin
          if (start_edge) begin
            busy  <= 1'b1;
            done  <= 1'b0;
            state <= WAIT_MID;
          end
        end

        WAIT_MID: begin
          if (ready_sync[1]) begin
            phase     <= SEARCH;
            trial_bit <= 2'd3;
            result    <= '0;
            code      <= 4'b1000;
            timer     <= TIMER_BITS'(SETTLE_CYCLES - 1);
            state     <= SETTLE;
          end
        end

        SETTLE: begin
          if (timer == '0) begin
            gate      <= 1'b1;
            open_seen <= 1'b0;
            if (phase == SEARCH)
              timer <= TIMER_BITS'((9'd16 << window) - 1'b1);
            else
              timer <= TIMER_BITS'((9'd32 << window) - 1'b1);
            state <= GATE;
          end else begin
            timer <= timer - 1'b1;
          end
        end

        GATE: begin
          if (open_sync[1])
            open_seen <= 1'b1;
          if (timer == '0) begin
            gate  <= 1'b0;
            timer <= TIMER_BITS'(DRAIN_CYCLES - 1);
            state <= DRAIN;
          end else begin
            timer <= timer - 1'b1;
          end
        end

        DRAIN: begin
          if (open_sync[1] && timer != '0) begin
            open_seen <= 1'b1;
            timer     <= timer - 1'b1;
          end else begin
            last_count <= measured;
            timer      <= TIMER_BITS'(SETTLE_CYCLES - 1);
            state      <= SETTLE;
            case (phase)
              SEARCH: begin
                // Count above target means the frequency is still high, so the trial bit stays.
                if (trial_bit == 2'd0) begin
                  result <= above ? code : result;
                  code   <= above ? code : result;
                  phase  <= CHECK_LOW;
                end else begin
                  result    <= above ? code : result;
                  code      <= (above ? code : result) | (4'b0001 << (trial_bit - 1'b1));
                  trial_bit <= trial_bit - 1'b1;
                end
              end

              CHECK_LOW: begin
                error_low <= error;
                if (result == 4'd15) begin
                  state <= IDLE;
                  busy  <= 1'b0;
                  done  <= 1'b1;
                end else begin
                  code  <= result + 1'b1;
                  phase <= CHECK_HIGH;
                end
              end

              default: begin
                code  <= (error < error_low) ? code : result;  // tie keeps the lower code
                state <= IDLE;
                busy  <= 1'b0;
                done  <= 1'b1;
              end
            endcase
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

  // OUTPUTS

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n)
      bank <= 4'b1000;
    else
      bank <= manual ? bank_manual : code;
  end

  assign hold_mid = busy;
  assign cal_busy = busy;
  assign cal_done = done;

endmodule
