// Start-up sequencer, band search, trim and lock detection, on REF.
module rajtxclock_sequencer (
    input  logic       clk,
    input  logic       rst_n,

    input  logic       enable,
    input  logic       restart,
    input  logic       manual_band,
    input  logic       manual_trim,
    input  logic       trim_freeze,
    input  logic [3:0] band_manual,
    input  logic [5:0] trim_manual,

    input  logic       bb,
    input  logic       vlow,
    input  logic       vhigh,
    input  logic [2:0] order,

    output logic       count_start,
    input  logic       count_busy,
    input  logic       count_done,
    input  logic [7:0] count_value,

    output logic [3:0] band,
    output logic [5:0] trim,
    output logic       osc_en,
    output logic       pat,
    output logic       pll_en,
    output logic       inj_en,
    output logic       preset,
    output logic       lock,
    output logic       fault,
    output logic [3:0] state,
    output logic [1:0] tries,
    output logic [2:0] order_last,
    output logic [4:0] fault_set      // wrong mode, band range, PLL timeout, trim end, loss of lock
);

  // STATES
  localparam logic [3:0] IDLE = 4'd0, PRESETTING = 4'd1, RING_START = 4'd2, BAND_SEARCH = 4'd3,
                         PLL_MODE = 4'd4, PLL_RESTART = 4'd5, MDLL_MODE = 4'd6, TRIM_SEARCH = 4'd7,
                         TRACKING = 4'd8, FAILED = 4'd9;

  // FAULT BITS
  localparam int WRONG_MODE = 0, BAND_RANGE = 1, PLL_TIMEOUT = 2, TRIM_END = 3, LOSS_OF_LOCK = 4;

  // TIMING IN REF CYCLES
  localparam logic [8:0] PRESET_CYCLES = 9'd4;
  localparam logic [8:0] START_CYCLES = 9'd16;
  localparam logic [8:0] SETTLE_CYCLES = 9'd4;
  localparam logic [8:0] REPRESET_CYCLES = 9'd12;
  localparam logic [8:0] ORDER_CYCLES = 9'd16;
  localparam logic [8:0] PLL_TIMEOUT_CYCLES = 9'd320;
  localparam logic [8:0] BB_HOLD_CYCLES = 9'd256;
  localparam logic [2:0] ORDER_BAD_CYCLES = 3'd4;
  localparam logic [7:0] TARGET_COUNT = 8'd64;

  // DIRECTIONS OF THE BACKGROUND TRIM
  localparam logic [1:0] NONE = 2'd0, UP = 2'd1, DOWN = 2'd2;

  logic [3:0] band_code;
  logic [5:0] trim_code;
  logic [8:0] timer;
  logic [8:0] pll_timer;
  logic [2:0] step;
  logic [3:0] band_result;
  logic [5:0] trim_result;
  logic [7:0] count_lower;           // count at the faster band of the final pair
  logic [7:0] count_upper;           // count at the slower band of the final pair
  logic       waiting;
  logic [1:0] good_counts;
  logic [1:0] pll_steps;
  logic signed [5:0] bb_sum;
  logic [1:0] last_direction;
  logic [1:0] reversals;
  logic       bb_previous;
  logic [8:0] bb_hold;
  logic [2:0] order_bad;

  logic       trim_hold;
  logic       order_good;
  logic       order_check;
  logic       order_wrong;
  logic       retry;
  logic       count_ready;
  logic       count_fast;
  logic signed [5:0] bb_sum_next;
  logic [1:0] direction;
  logic [5:0] trim_moved;
  logic [7:0] lower_now;
  logic [7:0] upper_now;
  logic [7:0] error_lower;
  logic [7:0] error_upper;
  logic       step_faster;
  logic [5:0] trim_decided;
  logic       lock_lost;

  assign band = manual_band ? band_manual : band_code;
  assign trim = manual_trim ? trim_manual : trim_code;
  assign trim_hold = manual_trim || trim_freeze;
  assign order_good = order[1];   // only this bit separates the 200 degree mode

  // DECISIONS
  always_comb begin
    order_check = (state == RING_START && timer == START_CYCLES - 9'd1)
               || (state == MDLL_MODE && timer == ORDER_CYCLES - 9'd1);
    order_wrong = enable && !restart && order_check && !order_good;
    retry = order_wrong && tries != 2'd2;

    count_ready = !waiting && !count_busy && timer >= SETTLE_CYCLES - 9'd1;
    count_fast = count_value > TARGET_COUNT;

    bb_sum_next = bb ? bb_sum + 6'sd1 : bb_sum - 6'sd1;
    if (bb_sum_next > 6'sd0) direction = UP;
    else if (bb_sum_next < 6'sd0) direction = DOWN;
    else direction = NONE;
    case (direction)
      UP: trim_moved = trim_code + 6'd1;
      DOWN: trim_moved = trim_code - 6'd1;
      default: trim_moved = trim_code;
    endcase

    lower_now = band_code != band_result ? count_lower : count_value;
    upper_now = band_code != band_result ? count_value : count_upper;
    error_lower = lower_now > TARGET_COUNT ? lower_now - TARGET_COUNT : TARGET_COUNT - lower_now;
    error_upper = upper_now > TARGET_COUNT ? upper_now - TARGET_COUNT : TARGET_COUNT - upper_now;
    // VHIGH marks the window's fast end, where the loop asks more speed of the band than it gives.
    step_faster = vhigh || (!vlow && !count_fast);
    trim_decided = direction == UP ? trim_code : trim_result;

    lock_lost = vlow || vhigh || bb_hold == BB_HOLD_CYCLES - 9'd1 || order_bad == ORDER_BAD_CYCLES;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state          <= IDLE;
      band_code      <= 4'd8;
      trim_code      <= 6'd32;
      osc_en         <= 1'b0;
      pat            <= 1'b0;
      pll_en         <= 1'b0;
      inj_en         <= 1'b0;
      preset         <= 1'b1;
      lock           <= 1'b0;
      fault          <= 1'b0;
      tries          <= '0;
      order_last     <= '0;
      fault_set      <= '0;
      count_start    <= 1'b0;
      timer          <= '0;
      pll_timer      <= '0;
      step           <= '0;
      band_result    <= '0;
      trim_result    <= '0;
      count_lower    <= '0;
      count_upper    <= '0;
      waiting        <= 1'b0;
      good_counts    <= '0;
      pll_steps      <= '0;
      bb_sum         <= '0;
      last_direction <= NONE;
      reversals      <= '0;
      bb_previous    <= 1'b0;
      bb_hold        <= '0;
      order_bad      <= '0;
    end else begin
      count_start <= 1'b0;
      fault_set   <= '0;
      if (order_check) order_last <= order;
      if (order_wrong) fault_set[WRONG_MODE] <= 1'b1;
      if (timer != 9'h1ff) timer <= timer + 9'd1;
      if (pll_timer != 9'h1ff) pll_timer <= pll_timer + 9'd1;

      // PRESET AND RETRY
      if (!enable || restart || state == IDLE || retry) begin
        state          <= enable ? PRESETTING : IDLE;
        band_code      <= 4'd8;
        trim_code      <= 6'd32;
        osc_en         <= 1'b0;
        pll_en         <= 1'b0;
        inj_en         <= 1'b0;
        preset         <= 1'b1;
        lock           <= 1'b0;
        fault          <= 1'b0;
        timer          <= '0;
        waiting        <= 1'b0;
        pll_steps      <= '0;
        if (retry && enable && !restart) begin
          tries <= tries + 2'd1;
          pat   <= !pat;
        end else begin
          tries <= '0;
          pat   <= 1'b0;
        end

      end else if (order_wrong) begin
        tries <= 2'd3;
        fault <= 1'b1;
        state <= FAILED;

      end else begin
        if ((state == BAND_SEARCH || state == PLL_MODE) && count_ready) begin
          count_start <= 1'b1;
          waiting     <= 1'b1;
        end

        case (state)
          PRESETTING: begin
            if (timer == PRESET_CYCLES - 9'd1) begin
              osc_en <= 1'b1;
              timer  <= '0;
              state  <= RING_START;
            end
          end

          // RING START
          RING_START: begin
            if (order_check) begin
              step        <= '0;
              band_result <= '0;
              band_code   <= 4'd8;
              if (manual_band) begin
                timer <= REPRESET_CYCLES - 9'd1;
                state <= PLL_RESTART;
              end else begin
                timer <= '0;
                state <= BAND_SEARCH;
              end
            end
          end

          // BAND SEARCH AT VPRE
          // Four binary steps leave the boundary between band_result and the next slower band. The last
          // binary count already holds one band of that pair, so one more count decides between them.
          BAND_SEARCH: begin
            if (waiting && count_done) begin
              waiting <= 1'b0;
              timer   <= '0;
              step    <= step + 3'd1;
              if (step < 3'd3) begin
                if (count_fast) begin
                  band_result <= band_code;
                  band_code   <= band_code | (4'd4 >> step);
                end else begin
                  band_code <= band_result | (4'd4 >> step);
                end
              end else if (step == 3'd3) begin
                if (count_fast) begin
                  band_result <= band_code;
                  count_lower <= count_value;
                  if (band_code == 4'd15) begin
                    timer <= REPRESET_CYCLES - 9'd1;
                    state <= PLL_RESTART;
                  end else begin
                    band_code <= band_code + 4'd1;
                  end
                end else begin
                  count_upper <= count_value;
                  band_code   <= band_result;
                end
              end else begin
                band_code <= error_upper < error_lower ? band_result + 4'd1 : band_result;
                timer     <= REPRESET_CYCLES - 9'd1;
                state     <= PLL_RESTART;
              end
            end
          end

          // PLL MODE
          PLL_MODE: begin
            if (waiting && count_done) begin
              waiting <= 1'b0;
              timer   <= '0;
              if (vlow || vhigh || (count_value != TARGET_COUNT && pll_timer >= PLL_TIMEOUT_CYCLES)) begin
                good_counts <= '0;
                if (step_faster ? band_code == 4'd0 : band_code == 4'd15) begin
                  fault_set[BAND_RANGE] <= 1'b1;
                  fault                 <= 1'b1;
                  state                 <= FAILED;
                end else if (pll_steps == 2'd2) begin
                  fault_set[PLL_TIMEOUT] <= 1'b1;
                  fault                  <= 1'b1;
                  state                  <= FAILED;
                end else begin
                  band_code <= step_faster ? band_code - 4'd1 : band_code + 4'd1;
                  pll_steps <= pll_steps + 2'd1;
                  preset    <= 1'b1;
                  pll_en    <= 1'b0;
                  state     <= PLL_RESTART;
                end
              end else if (count_value == TARGET_COUNT) begin
                good_counts <= good_counts + 2'd1;
                if (good_counts == 2'd2) begin
                  good_counts <= '0;
                  inj_en      <= 1'b1;
                  state       <= MDLL_MODE;
                end
              end else begin
                good_counts <= '0;
              end
            end
          end

          // Every entry to PLL mode passes here, and a band step first holds VCTRL at VPRE again.
          PLL_RESTART: begin
            if (timer == REPRESET_CYCLES - 9'd1) begin
              preset      <= 1'b0;
              pll_en      <= 1'b1;
              pll_timer   <= '0;
              good_counts <= '0;
              timer       <= '0;
              state       <= PLL_MODE;
            end
          end

          // MDLL MODE
          MDLL_MODE: begin
            if (order_check) begin
              timer       <= '0;
              step        <= '0;
              bb_sum      <= '0;
              trim_result <= '0;
              if (manual_trim) begin
                trim_code      <= trim_manual;
                last_direction <= NONE;
                reversals      <= '0;
                bb_hold        <= '0;
                order_bad      <= '0;
                state          <= TRACKING;
              end else begin
                trim_code <= 6'd32;
                state     <= TRIM_SEARCH;
              end
            end
          end

          // TRIM SEARCH ON THE BB SIGN
          // Each step waits 8 cycles for the loop to move, then takes the sign over the next 8. BB high means
          // the feedback edge is late, which a higher code corrects.
          TRIM_SEARCH: begin
            if (timer[3:0] >= 4'd8) bb_sum <= bb_sum_next;
            if (timer[3:0] == 4'd15) begin
              timer  <= '0;
              bb_sum <= '0;
              step   <= step + 3'd1;
              if (step == 3'd5) begin
                trim_code      <= trim_decided;
                last_direction <= NONE;
                reversals      <= '0;
                bb_hold        <= '0;
                order_bad      <= '0;
                state          <= TRACKING;
                if (trim_decided == 6'd0 || trim_decided == 6'd63) begin
                  fault_set[TRIM_END] <= 1'b1;
                  fault               <= 1'b1;
                  state               <= FAILED;
                end
              end else if (direction == UP) begin
                trim_result <= trim_code;
                trim_code   <= trim_code | (6'd16 >> step);
              end else begin
                trim_code <= trim_result | (6'd16 >> step);
              end
            end
          end

          // BACKGROUND TRIM AND LOCK
          TRACKING: begin
            bb_sum      <= bb_sum_next;
            bb_previous <= bb;
            if (bb != bb_previous) bb_hold <= '0;
            else if (bb_hold != BB_HOLD_CYCLES - 9'd1) bb_hold <= bb_hold + 9'd1;
            if (order_good) order_bad <= '0;
            else if (order_bad != ORDER_BAD_CYCLES) order_bad <= order_bad + 3'd1;
            if (manual_trim) trim_code <= trim_manual;

            if (!lock && reversals >= 2'd2 && !vlow && !vhigh && order_bad == 3'd0 && trim != 6'd0 && trim != 6'd63)
              lock <= 1'b1;

            if (timer[3:0] == 4'd15) begin
              timer  <= '0;
              bb_sum <= '0;
              if (direction != NONE) begin
                last_direction <= direction;
                if (last_direction != NONE && direction != last_direction && reversals != 2'd3)
                  reversals <= reversals + 2'd1;
                if (!trim_hold) begin
                  trim_code <= trim_moved;
                  if (trim_moved == 6'd0 || trim_moved == 6'd63) begin
                    fault_set[TRIM_END] <= 1'b1;
                    fault               <= 1'b1;
                    lock                <= 1'b0;
                    state               <= FAILED;
                  end
                end
              end
            end

            if (lock && lock_lost) begin
              fault_set[LOSS_OF_LOCK] <= 1'b1;
              lock                    <= 1'b0;
              reversals               <= '0;
              last_direction          <= NONE;
              bb_hold                 <= '0;
            end
          end

          default: begin
            lock <= 1'b0;
          end
        endcase
      end
    end
  end

endmodule
