`timescale 1ns / 1ps

// Reference-domain control: start-up, band search, pump trim, loop close, lock,
// recalibration and standby. One state register with a step counter walks each
// sequence, and every analog control it drives is a register, so the outputs
// change on reference edges only. Divider edges are counted in windows of
// reference cycles from the synchronised edge count.
module mikal_sequencer #(
    parameter int     BIAS_CYCLES   = 250,
    parameter int     OPAMP_CYCLES  = 25,
    parameter int     BAND_SETTLE   = 8,
    parameter int     TAP_SETTLE    = 50,
    // a power of two from 16 up
    parameter int     SEARCH_WINDOW = 128,
    parameter int     TRIM_WINDOW   = 2048,
    parameter int     LOCK_CYCLES   = 64,
    parameter int     LOCK_TIMEOUT  = 2000,
    parameter int     LOSS_CYCLES   = 2000,
    // end-band reach past Vr, in sixteenths of the 0.2 V tap step
    parameter int     REACH_STEPS   = 36,
    // end-band screen margin, in search counts
    parameter int     REACH_MARGIN  = 4,
    parameter longint TRIM_K        = 64'd1_179_563_321,
    parameter int     EDGE_BITS     = 14
) (
    input  logic                 clk,
    input  logic                 rst_n,

    input  logic                 enable,
    input  logic                 standby,
    input  logic                 dac_en,
    input  logic                 swap_en,
    input  logic                 dwa_en,
    input  logic                 band_force,
    input  logic                 trim_force,
    input  logic [4:0]           nint,
    input  logic [15:0]          frac,
    input  logic [4:0]           band_value,
    input  logic [4:0]           trim_value,
    input  logic                 clear_lost,

    input  logic [EDGE_BITS-1:0] edges,
    input  logic                 late,
    input  logic                 stopped,
    input  logic                 first_edge,

    output logic                 bias_en,
    output logic                 vrsel0,
    output logic                 vrsel1,
    output logic                 park,
    output logic                 div_rst,
    output logic                 mute,
    output logic                 filter_rst,
    output logic                 hold,
    output logic                 lp,
    output logic                 oe,
    output logic [4:0]           band,
    output logic [4:0]           trim,

    output logic                 loop_run,
    output logic                 loop_clear,
    output logic [4:0]           loop_nint,
    output logic [15:0]          loop_frac,
    output logic                 loop_dac_en,
    output logic                 loop_swap_en,
    output logic                 loop_dwa_en,
    output logic                 stop_request,
    output logic                 wake_pending,

    output logic [3:0]           state,
    output logic                 lock,
    output logic                 lost,
    output logic                 cal_fail,
    output logic [7:0]           loss_count,
    output logic [13:0]          search_count,
    output logic [14:0]          dcount
);

  localparam logic [3:0] OFF     = 4'd0;
  localparam logic [3:0] BIAS    = 4'd1;
  localparam logic [3:0] SEARCH  = 4'd2;
  localparam logic [3:0] TRIM    = 4'd3;
  localparam logic [3:0] CLOSE   = 4'd4;
  localparam logic [3:0] RUN     = 4'd5;
  localparam logic [3:0] ENTER   = 4'd6;
  localparam logic [3:0] STANDBY = 4'd7;
  localparam logic [3:0] WAKE    = 4'd8;
  localparam logic [3:0] FAIL    = 4'd9;

  localparam int ENTER_TIMEOUT = 15;
  localparam int SCALE_SHIFT   = $clog2(1048576 / SEARCH_WINDOW);
  localparam int END_WINDOW    = TRIM_WINDOW / 2;

  // Edge count windows
  logic                 count_start;
  logic                 count_tap;
  logic                 count_long;
  logic                 end_trim;
  logic                 count_done;
  logic [1:0]           count_phase;
  logic [15:0]          count_timer;
  logic [EDGE_BITS-1:0] count_base;
  logic [EDGE_BITS-1:0] count_value;
  logic [2:0]           step;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count_phase <= 2'd0;
      count_timer <= '0;
      count_base  <= '0;
      count_value <= '0;
      count_done  <= 1'b0;
    end else begin
      count_done <= 1'b0;
      if (step == 3'd0) begin
        count_phase <= 2'd0;
      end else begin
        case (count_phase)
          2'd0: begin
            if (count_start) begin
              count_phase <= 2'd1;
              count_timer <= count_tap ? 16'(TAP_SETTLE) : 16'(BAND_SETTLE);
            end
          end
          2'd1: begin
            if (count_timer == '0) begin
              count_phase <= 2'd2;
              count_base  <= edges;
              count_timer <= !count_long ? 16'(SEARCH_WINDOW - 1)
                           : end_trim ? 16'(END_WINDOW - 1) : 16'(TRIM_WINDOW - 1);
            end else begin
              count_timer <= count_timer - 16'd1;
            end
          end
          default: begin
            if (count_timer == '0) begin
              count_phase <= 2'd0;
              count_value <= edges - count_base;
              count_done  <= 1'b1;
            end else begin
              count_timer <= count_timer - 16'd1;
            end
          end
        endcase
      end
    end
  end

  // Count against the target, both as N x 65536
  logic [26:0] target;
  logic [26:0] measured;
  logic [26:0] error;
  logic        too_fast;
  logic        too_slow;

  assign target   = {6'd0, nint, frac};
  assign measured = 27'(count_value) << SCALE_SHIFT;
  assign too_fast = measured > target;
  assign too_slow = measured < target;
  assign error    = too_fast ? measured - target : target - measured;

  // Lock detection
  logic                 lock_run;
  logic [6:0]           lock_age;
  logic [EDGE_BITS-1:0] lock_base;
  logic [EDGE_BITS-1:0] lock_count;
  logic [EDGE_BITS-1:0] window_count;
  logic                 window_done;

  assign lock_count = edges - lock_base;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lock        <= 1'b0;
      lock_age    <= '0;
      lock_base    <= '0;
      window_count <= '0;
      window_done  <= 1'b0;
    end else begin
      window_done <= 1'b0;
      if (!lock_run || late) begin
        lock      <= 1'b0;
        lock_age  <= '0;
        lock_base <= edges;
      end else if (lock_age == 7'(LOCK_CYCLES - 1)) begin
        lock        <= lock_count == EDGE_BITS'(LOCK_CYCLES);
        lock_age    <= '0;
        lock_base    <= edges;
        window_count <= lock_count;
        window_done  <= 1'b1;
      end else begin
        lock_age <= lock_age + 7'd1;
      end
    end
  end

  // Trim code
  logic [4:0] trim_code;
  logic       trim_saturated;

  mikal_trim #(
      .K     (TRIM_K),
      .WIDTH (15)
  ) trim_table (
      .dcount    (dcount),
      .code      (trim_code),
      .saturated (trim_saturated)
  );

  // Sequencer
  logic [15:0]          timer;
  logic [4:0]           mask;
  logic [4:0]           result;
  logic [1:0]           candidate;
  logic [4:0]           best;
  logic [26:0]          best_error;
  logic [EDGE_BITS-1:0] best_count;
  logic                 best_fast;
  logic                 best_slow;
  logic [EDGE_BITS-1:0] tap_low;
  logic                 slower;
  logic                 retried;
  logic [20:0]          n_search;
  logic                 n_changed;
  logic                 lock_previous;
  logic [11:0]          loss_timer;
  logic                 better;

  assign n_changed = {nint, frac} != n_search;
  assign better    = error < best_error;

  // End bands. A target beyond the end band at Vr is screened on the search's
  // 128-cycle counts at Vr and at the tap on its side, carried in a line to
  // 2.25 tap steps (0.45 V) past Vr, with a margin for their rounding. Beyond
  // that tap the secant trim goes wrong, because the ring's gain out there can
  // be 0.75 of the secant (ff, N = 16). We then count END_WINDOW cycles at N on
  // both taps and at Vr, and walk out from Vr in sixteenths of a step along the
  // secant to the near tap until the count reaches END_WINDOW, where the loop
  // will lock. The gain there comes from the parabola through the three counts.
  // A walk past 2.25 steps is out of reach.
  localparam int WALK_BITS = EDGE_BITS + 10;

  logic signed [WALK_BITS-1:0] screen_reach;
  logic signed [WALK_BITS-1:0] screen_target;
  logic                        screen_short;
  logic [EDGE_BITS-1:0]        tap_middle;
  logic signed [WALK_BITS-1:0] lower_step;
  logic signed [WALK_BITS-1:0] upper_step;
  logic signed [WALK_BITS-1:0] walk_near;
  logic signed [WALK_BITS-1:0] walk_curve;
  logic signed [WALK_BITS-1:0] walk_remaining;
  logic signed [WALK_BITS-1:0] walk_slope;
  logic [5:0]                  walk_count;
  logic                        walking;

  // in sixteenths of a count
  assign screen_reach  = WALK_BITS'(REACH_STEPS) * $signed(WALK_BITS'(count_value))
                       - WALK_BITS'(REACH_STEPS - 16) * $signed(WALK_BITS'(best_count));
  assign screen_target = $signed(WALK_BITS'(target >> (SCALE_SHIFT - 4)));
  assign screen_short  = best_slow ? screen_reach + WALK_BITS'(16 * REACH_MARGIN) < screen_target
                                   : screen_reach > screen_target + WALK_BITS'(16 * REACH_MARGIN);

  // Counts hold through the walk, so its steps need no registers
  assign lower_step = $signed(WALK_BITS'(tap_middle)) - $signed(WALK_BITS'(tap_low));
  assign upper_step = $signed(WALK_BITS'(count_value)) - $signed(WALK_BITS'(tap_middle));
  assign walk_near  = (best_slow ? upper_step : lower_step) <<< 4;
  assign walk_curve = (best_slow ? upper_step - lower_step : lower_step - upper_step) <<< 4;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= OFF;
      step          <= '0;
      timer         <= '0;
      bias_en       <= 1'b0;
      vrsel0        <= 1'b0;
      vrsel1        <= 1'b0;
      park          <= 1'b1;
      div_rst       <= 1'b1;
      mute          <= 1'b1;
      filter_rst    <= 1'b1;
      hold          <= 1'b0;
      lp            <= 1'b0;
      oe            <= 1'b0;
      band          <= 5'd16;
      trim          <= 5'd16;
      loop_run      <= 1'b0;
      loop_clear    <= 1'b1;
      loop_nint     <= 5'd16;
      loop_frac     <= '0;
      loop_dac_en   <= 1'b0;
      loop_swap_en  <= 1'b0;
      loop_dwa_en   <= 1'b0;
      stop_request  <= 1'b0;
      wake_pending  <= 1'b0;
      lock_run      <= 1'b0;
      lost          <= 1'b0;
      cal_fail      <= 1'b0;
      loss_count    <= '0;
      search_count  <= '0;
      dcount        <= '0;
      count_start   <= 1'b0;
      count_tap     <= 1'b0;
      count_long    <= 1'b0;
      end_trim      <= 1'b0;
      walking       <= 1'b0;
      walk_count    <= '0;
      walk_remaining <= '0;
      walk_slope    <= '0;
      tap_middle    <= '0;
      mask          <= '0;
      result        <= '0;
      candidate     <= '0;
      best          <= '0;
      best_error    <= '0;
      best_count    <= '0;
      best_fast     <= 1'b0;
      best_slow     <= 1'b0;
      tap_low       <= '0;
      slower        <= 1'b0;
      retried       <= 1'b0;
      n_search      <= '0;
      lock_previous <= 1'b0;
      loss_timer    <= '0;
    end else begin
      count_start   <= 1'b0;
      lock_previous <= lock;
      if (timer != '0) timer <= timer - 16'd1;

      // Loss of lock in normal running
      if (clear_lost) begin
        lost       <= 1'b0;
        loss_count <= '0;
      end else if (state == RUN && lock_previous && !lock) begin
        lost       <= 1'b1;
        loss_count <= loss_count + {7'd0, loss_count != 8'hff};
      end

      if (!enable) begin
        state        <= OFF;
        step         <= '0;
        bias_en      <= 1'b0;
        vrsel0       <= 1'b0;
        vrsel1       <= 1'b0;
        park         <= 1'b1;
        div_rst      <= 1'b1;
        mute         <= 1'b1;
        filter_rst   <= 1'b1;
        hold         <= 1'b0;
        lp           <= 1'b0;
        oe           <= 1'b0;
        loop_run     <= 1'b0;
        loop_clear   <= 1'b1;
        stop_request <= 1'b0;
        wake_pending <= 1'b0;
        lock_run     <= 1'b0;
      end else if (step == 3'd0 && (state == SEARCH || state == TRIM || state == CLOSE)) begin
        // Every calibration step starts from a held divider and a muted pump
        div_rst      <= 1'b1;
        mute         <= 1'b1;
        filter_rst   <= 1'b1;
        hold         <= 1'b0;
        lp           <= 1'b0;
        park         <= 1'b0;
        oe           <= 1'b0;
        vrsel0       <= 1'b0;
        vrsel1       <= 1'b0;
        loop_run     <= 1'b0;
        loop_clear   <= 1'b1;
        stop_request <= 1'b0;
        lock_run     <= 1'b0;
        step         <= 3'd1;

        case (state)
          SEARCH: begin
            loop_nint <= 5'd16;
            loop_frac <= '0;
            n_search  <= {nint, frac};
            cal_fail  <= 1'b0;
            retried   <= 1'b0;
            end_trim  <= 1'b0;
            mask      <= 5'b10000;
            result    <= '0;
            if (band_force) begin
              band  <= band_value;
              state <= TRIM;
              step  <= 3'd0;
            end else begin
              band <= 5'b10000;
            end
          end
          TRIM: begin
            loop_nint    <= nint;
            loop_frac    <= frac;
            loop_dac_en  <= dac_en;
            loop_swap_en <= swap_en;
            loop_dwa_en  <= dwa_en;
            if (trim_force) begin
              trim  <= trim_value;
              state <= CLOSE;
              step  <= 3'd0;
            end
          end
          default: ;
        endcase
      end else if (n_changed && (state == SEARCH || state == TRIM || state == CLOSE
                                 || state == RUN || state == FAIL
                                 || (state == WAKE && step >= 3'd3))) begin
        // A new N is a new start-up, with the bias left running
        state <= SEARCH;
        step  <= '0;
      end else begin
        case (state)
          OFF: begin
            cal_fail <= 1'b0;
            state    <= BIAS;
            bias_en  <= 1'b1;
            timer    <= 16'(BIAS_CYCLES);
          end

          BIAS: begin
            if (timer == '0) begin
              state <= SEARCH;
              step  <= '0;
            end
          end

          // Successive approximation, higher code slower
          SEARCH: begin
            case (step)
              3'd1: begin
                div_rst      <= 1'b0;
                wake_pending <= 1'b0;
                count_tap    <= 1'b0;
                count_long   <= 1'b0;
                count_start  <= 1'b1;
                step         <= 3'd2;
              end
              3'd2: begin
                if (count_done) begin
                  count_start <= 1'b1;
                  if (mask == 5'b00001) begin
                    result    <= too_slow ? result : band;
                    band      <= too_slow ? result : band;
                    candidate <= 2'd0;
                    step      <= 3'd3;
                  end else begin
                    result <= too_slow ? result : band;
                    band   <= (too_slow ? result : band) | (mask >> 1);
                    mask   <= mask >> 1;
                  end
                end
              end

              // Nearest of the result and its two neighbours
              3'd3: begin
                if (count_done) begin
                  if (candidate == 2'd0 || better) begin
                    best       <= band;
                    best_error <= error;
                    best_count <= count_value;
                    best_fast  <= too_fast;
                    best_slow  <= too_slow;
                  end
                  if (candidate == 2'd0 && result != 5'd0) begin
                    band        <= result - 5'd1;
                    candidate   <= 2'd1;
                    count_start <= 1'b1;
                  end else if (candidate != 2'd2 && result != 5'd31) begin
                    band        <= result + 5'd1;
                    candidate   <= 2'd2;
                    count_start <= 1'b1;
                  end else begin
                    step <= 3'd4;
                  end
                end
              end
              3'd4: begin
                band         <= best;
                search_count <= 14'(best_count);
                slower       <= best_fast;
                if ((best == 5'd0 && best_slow) || (best == 5'd31 && best_fast)) begin
                  vrsel0      <= best_fast;
                  vrsel1      <= best_slow;
                  count_tap   <= 1'b1;
                  count_start <= 1'b1;
                  step        <= 3'd5;
                end else begin
                  state <= TRIM;
                  step  <= '0;
                end
              end

              // Target beyond the end band at Vr, screened at the tap on its side
              default: begin
                if (count_done) begin
                  vrsel0 <= 1'b0;
                  vrsel1 <= 1'b0;
                  if (screen_short) begin
                    state <= FAIL;
                  end else begin
                    end_trim <= best_slow ? too_slow : too_fast;
                    state    <= TRIM;
                    step     <= '0;
                  end
                end
              end
            endcase
          end

          // Gain count between the Vr taps
          TRIM: begin
            case (step)
              3'd1: begin
                loop_run <= 1'b1;
                walking  <= 1'b0;
                step     <= 3'd2;
              end
              3'd2: begin
                div_rst     <= 1'b0;
                vrsel0      <= 1'b1;
                count_tap   <= 1'b1;
                count_long  <= 1'b1;
                count_start <= 1'b1;
                step        <= 3'd3;
              end
              3'd3: begin
                if (count_done) begin
                  tap_low     <= count_value;
                  vrsel0      <= 1'b0;
                  vrsel1      <= !end_trim;
                  count_start <= 1'b1;
                  step        <= end_trim ? 3'd5 : 3'd4;
                end
              end
              3'd4: begin
                if (count_done) begin
                  dcount <= {1'b0, count_value} - {1'b0, tap_low};
                  vrsel1 <= 1'b0;
                  step   <= 3'd7;
                end
              end

              // End band: Vr, then the high tap, then the walk
              3'd5: begin
                if (count_done) begin
                  tap_middle  <= count_value;
                  vrsel1      <= 1'b1;
                  count_start <= 1'b1;
                  step        <= 3'd6;
                end
              end
              3'd6: begin
                if (!walking) begin
                  if (count_done) begin
                    vrsel1         <= 1'b0;
                    walking        <= 1'b1;
                    walk_count     <= '0;
                    walk_slope     <= (lower_step + upper_step) <<< 7;
                    walk_remaining <= best_slow ? (WALK_BITS'(END_WINDOW) - $signed(WALK_BITS'(tap_middle))) <<< 8
                                                : ($signed(WALK_BITS'(tap_middle)) - WALK_BITS'(END_WINDOW)) <<< 8;
                  end
                end else if (walk_remaining <= 0) begin
                  dcount  <= 15'(walk_slope >>> 6);
                  walking <= 1'b0;
                  step    <= 3'd7;
                end else if (walk_count == 6'(REACH_STEPS) || walk_near <= 0 || walk_slope <= 0) begin
                  walking <= 1'b0;
                  state   <= FAIL;
                end else begin
                  walk_remaining <= walk_remaining - walk_near;
                  walk_slope     <= walk_slope + walk_curve;
                  walk_count     <= walk_count + 6'd1;
                end
              end

              default: begin
                trim <= trim_code;
                if (trim_saturated) begin
                  state <= FAIL;
                end else begin
                  state <= CLOSE;
                  step  <= '0;
                end
              end
            endcase
          end

          // Loop close and first lock
          CLOSE: begin
            case (step)
              3'd1: begin
                filter_rst <= 1'b0;
                loop_run   <= 1'b1;
                loop_clear <= 1'b0;
                step       <= 3'd2;
              end
              3'd2: begin
                div_rst  <= 1'b0;
                mute     <= 1'b0;
                lock_run <= 1'b1;
                timer    <= 16'(LOCK_TIMEOUT - 1);
                step     <= 3'd3;
              end
              default: begin
                if (window_done && window_count != EDGE_BITS'(LOCK_CYCLES)) begin
                  slower <= window_count > EDGE_BITS'(LOCK_CYCLES);
                end
                if (lock) begin
                  state      <= RUN;
                  oe         <= 1'b1;
                  loss_timer <= '0;
                end else if (timer == '0) begin
                  if (!retried && !band_force && (slower ? band != 5'd31 : band != 5'd0)) begin
                    band     <= slower ? band + 5'd1 : band - 5'd1;
                    retried  <= 1'b1;
                    end_trim <= 1'b0;
                    state    <= TRIM;
                    step     <= '0;
                  end else begin
                    state <= FAIL;
                  end
                end
              end
            endcase
          end

          RUN: begin
            loss_timer <= lock ? '0 : loss_timer + 12'd1;
            if (!lock && loss_timer == 12'(LOSS_CYCLES - 1)) begin
              state <= SEARCH;
              step  <= '0;
            end else if (standby && lock) begin
              state <= ENTER;
              step  <= '0;
            end
          end

          // Standby entry. The mute and the divider reset come from the loop
          // clock domain first, right after a divider edge, and are then held
          // here before the loop domain is cleared.
          ENTER: begin
            case (step)
              3'd0: begin
                oe           <= 1'b0;
                lock_run     <= 1'b0;
                stop_request <= 1'b1;
                timer        <= 16'(ENTER_TIMEOUT);
                step         <= 3'd1;
              end
              3'd1: begin
                if (stopped || timer == '0) begin
                  mute    <= 1'b1;
                  div_rst <= 1'b1;
                  hold    <= 1'b1;
                  step    <= 3'd2;
                end
              end
              3'd2: begin
                loop_clear   <= 1'b1;
                stop_request <= 1'b0;
                lp           <= 1'b1;
                step         <= 3'd3;
              end
              default: begin
                park  <= 1'b1;
                state <= STANDBY;
                step  <= '0;
              end
            endcase
          end

          STANDBY: begin
            if (!standby) begin
              state <= WAKE;
              step  <= '0;
            end
          end

          // Standby exit. The first divider edge unmutes, closes hold and ends
          // the shortened cycle, all in the loop clock domain.
          WAKE: begin
            case (step)
              3'd0: begin
                lp    <= 1'b0;
                timer <= 16'(OPAMP_CYCLES);
                step  <= 3'd1;
              end
              3'd1: begin
                if (timer == '0) begin
                  park <= 1'b0;
                  step <= 3'd2;
                end
              end
              3'd2: begin
                if (n_changed) begin
                  state <= SEARCH;
                  step  <= '0;
                end else begin
                  wake_pending <= 1'b1;
                  step         <= 3'd3;
                end
              end
              3'd3: begin
                mute       <= 1'b0;
                hold       <= 1'b0;
                loop_clear <= 1'b0;
                step       <= 3'd4;
              end
              3'd4: begin
                div_rst  <= 1'b0;
                lock_run <= 1'b1;
                timer    <= 16'(LOCK_TIMEOUT - 1);
                step     <= 3'd5;
              end
              default: begin
                if (first_edge) wake_pending <= 1'b0;
                if (lock) begin
                  state      <= RUN;
                  oe         <= 1'b1;
                  loss_timer <= '0;
                end else if (timer == '0) begin
                  lost       <= 1'b1;
                  loss_count <= loss_count + {7'd0, loss_count != 8'hff};
                  state      <= SEARCH;
                  step       <= '0;
                end
              end
            endcase
          end

          // Calibration failed, codes kept for STATUS
          default: begin
            cal_fail   <= 1'b1;
            park       <= 1'b1;
            div_rst    <= 1'b1;
            mute       <= 1'b1;
            filter_rst <= 1'b1;
            hold       <= 1'b0;
            lp         <= 1'b0;
            oe         <= 1'b0;
            loop_run   <= 1'b0;
            loop_clear <= 1'b1;
            lock_run   <= 1'b0;
          end
        endcase
      end
    end
  end

endmodule
