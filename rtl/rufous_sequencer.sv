// Start-up sequencer, band search and table, keeper calibration, retarget and lock supervision.
// After the bias wait it fills one table entry (band, code with fraction, local slope) for every N
// by counting the output clock, then loads the target's entry, locks, calibrates the keeper code
// and relocks in tracking before it raises locked. The drift since start-up is kept as the start-up
// frequency of the present lock point, measured from the last reference code and slope, and carried
// across band moves, so a retarget loads the table entry nearest the target at today's drift and
// counts the new N only where that entry's band can't hold it. When drift walks the integral to an
// end of the code range in lock, the sequencer counts the neighbouring band, loads the code found
// there and relocks. Only evidence of a failed pull-in sends the loop back to frequency acquisition,
// and a target with no lock code parks.
`timescale 1ns / 1ps

module rufous_sequencer #(
  // The bias cell has no enable, so after reset the DCO's static line may still be charging through
  // its filter. The first band count waits eight of its time constants.
  parameter int STATIC_LINE_TAU_NS = 450,   // 10 kOhm and 33 pF behind the static diode, as measured at typical
  parameter int BIAS_TIME_CONSTANTS = 8,
  parameter int COARSE_CYCLES = 64,     // 0.2% a count at N = 8, enough for bands and code bits
  parameter int FINE_CYCLES   = 512,    // 0.024% a count at N = 8, for the entry and its slope
  parameter int WATCH_CYCLES  = 256,    // counter beside the loop
  parameter int SETTLE_CYCLES = 3,      // bank and DCO settling before a gate opens
  parameter int RUN_LIMIT     = 224,    // saturated run of one sign that an in-slew entry can't give
  parameter int ENTRY_LIMIT   = 10,     // codes of entry error that the slew and integral can't absorb
  parameter int CAL_SETTLE    = 12,
  parameter int CAL_FAILED_TRIALS = 4,  // calibration trials that may lose lock before cal_failed
  parameter int CODE_MARGIN   = 2,      // an entry nearer a code end than this is no lock code
  parameter int MOVE_MARGIN   = 9       // slew 4, a saturated run's reach 4, modulator carry 1
) (
  input  logic              ref_in,
  input  logic              rst_n,
  // loop
  input  logic [14:0]       integral_word,
  input  logic [8:0]        code,
  input  logic [1:0]        magnitude,
  input  logic              saturated,
  input  logic              lead,
  input  logic              loop_locked,
  input  logic              loop_lost,
  input  logic              tracking,
  output logic              load_request,
  output logic              open_loop,
  output logic signed [5:0] code_step,
  output logic              clear_lock,
  output logic              hold_off,
  output logic              hold_acquisition,
  output logic              track,
  output logic [2:0]        load_band,
  output logic [14:0]       load_code,
  output logic [15:0]       load_gain,
  output logic [4:0]        load_n,
  output logic [3:0]        keeper,
  output logic              restart_request,
  // counter
  output logic              count_start,
  output logic [9:0]        gate_cycles,
  input  logic              count_done,
  input  logic              count_busy,
  input  logic [15:0]       count,
  // registers
  input  logic [4:0]        target,
  input  logic              target_write,
  input  logic              keeper_write,
  input  logic [3:0]        keeper_value,
  input  logic              skip_calibration,
  input  logic              hold_band,
  input  logic [3:0]        table_index,
  output logic [2:0]        table_band,
  output logic [14:0]       table_code,
  output logic [15:0]       table_gain,
  output logic              table_valid,
  output logic              cal_failed,
  output logic              locked,
  output logic              loss_seen,
  output logic              no_lock_code,
  output logic              move_seen,
  // reference watchdog
  input  logic              reference_lost,
  output logic              reference_acknowledge,
  output logic              reference_lost_seen,
  output logic [3:0]        state_number
);

  localparam int REF_PERIOD_NS = 10;
  localparam int BIAS_CYCLES   = (BIAS_TIME_CONSTANTS * STATIC_LINE_TAU_NS + REF_PERIOD_NS - 1) / REF_PERIOD_NS;

  typedef enum logic [3:0] {
    S_RESET, S_BIAS, S_BAND, S_NEIGHBOUR, S_CODE, S_FINE, S_ENTRY, S_LOAD,
    S_PHASE, S_CAL, S_RELOCK, S_LOCKED, S_RETARGET, S_GAP, S_MOVE
  } state_t;

  state_t      state;
  logic [3:0]  step;
  logic [10:0] wait_count;

  // band table, one entry for each N from 8 to 16
  logic [2:0]  entry_band [9];
  logic [14:0] entry_code [9];
  logic [15:0] entry_gain [9];
  logic        entry_has_code [9];

  // search
  logic [4:0]  search_n;
  logic        filling;
  logic [2:0]  band_sel, best_band;
  logic [8:0]  code_sel;
  logic [2:0]  bit_index;
  logic [16:0] best_distance;
  logic [3:0]  probe;
  logic [8:0]  fine_low, fine_high;
  logic [15:0] count_low, count_high;
  logic [15:0] target_count;
  logic        band_retried;
  logic signed [18:0] entry_value;

  // measurement
  logic        measuring, measure_fine;
  logic [2:0]  measure_band;
  logic [8:0]  measure_code;
  logic [2:0]  measure_phase;

  // divider
  logic        divide_start, divide_done, divide_busy;
  logic [47:0] divide_numerator, quotient;
  logic [31:0] divide_denominator;

  // loop supervision
  logic [4:0]  current_n;
  logic [14:0] loaded_code;
  logic [15:0] loaded_gain;
  logic        started, retarget_pending;
  logic [4:0]  retarget_n;
  logic [8:0]  run_length;
  logic        run_lead;
  logic [24:0] code_sum;
  logic [9:0]  watch_cycle;
  logic        watch_busy, watch_divide, watch_ready, watch_count_ready;
  logic signed [17:0] watch_error;
  logic [15:0] watch_count;
  logic        watch_negative, from_table;
  logic [5:0]  trial_codes;
  logic        calibrated, trial_lost, direct;
  logic [3:0]  failed_trials;

  // calibration
  logic [4:0]  cal_low, cal_high, cal_mid;
  logic [3:0]  cal_trial;
  logic [4:0]  cal_hits, hits_at_zero;
  logic [11:0] step_sixteenths;
  logic [5:0]  step_codes;
  logic [3:0]  default_keeper;

  logic [7:0]  gain_span;

  // band move
  logic        move_held, near_top, near_bottom, moving, move_up;
  logic [8:0]  move_base;
  logic [11:0] five_eighths;

  // Drift reference: the start-up frequency of the lock point, in units of 2 x 100 MHz (so N at an
  // entry's own code) with 24 fractional bits, is reference_x plus reference_slope times the integral's
  // distance from reference_code. reference_slope is the start-up frequency a code in the same units.
  logic [14:0] reference_code;
  logic [20:0] reference_slope;
  logic [29:0] reference_x, x_now, x_target, x_nearest, x_offset;
  logic signed [15:0] code_difference;
  logic signed [37:0] drift_product;
  logic signed [38:0] x_sum;
  logic [45:0] move_slope;
  logic [30:0] slope_low, slope_high;
  logic [35:0] retarget_product;
  logic        x_from_move;
  logic [2:0]  x_capture;

  // Loop values taken a cycle late, so no path runs from the detector sample through the filter into
  // the sequencer. integral_held is the loop's registered integral. code_sum adds each code a cycle
  // late as well, which leaves the sum exact, because it is read only after the counter's gate.
  logic [14:0] integral_held;
  logic [8:0]  code_held;
  logic        add_code;

  // products registered ahead of the divider steps that take them; their operands are held
  logic [16:0] move_distance, entry_distance;
  logic [25:0] move_product;
  logic [24:0] entry_product;
  logic [23:0] count_gain_low, count_gain_high;
  logic signed [27:0] drift_low;
  logic signed [26:0] drift_high;
  logic [4:0]  nearest_n;
  logic [6:0]  rounded_n;

  // evidence that pull-in failed: a saturated run longer than an entry within the slew gives, or the
  // counter beside the loop reading an entry error beyond the slew (phase acquisition and relock), or
  // a count more than 1% off (calibration, whose steps void the entry error)
  logic pull_in_failed;

  assign pull_in_failed = run_length >= 9'(RUN_LIMIT)
                          || (watch_ready && (watch_error > 18'sd64 * 18'(ENTRY_LIMIT)
                                              || watch_error < -18'sd64 * 18'(ENTRY_LIMIT)))
                          || (state == S_CAL && watch_count_ready
                              && distance(watch_count, 16'(current_n) * 16'(WATCH_CYCLES))
                                 > watch_tolerance(current_n));

  // calibration step of this trial: sixteen trials whose steps add up to 16 x 16 ps
  always_comb begin
    if ((step_sixteenths >> 4) > 12'd30)
      trial_codes = 6'd31;
    else
      trial_codes = 6'(step_sixteenths >> 4) + 6'(cal_trial < step_sixteenths[3:0]);
  end

  rufous_divide #(
    .ONE_BIT     (1'b1)
  ) u_divide (
    .clk         (ref_in),
    .rst_n       (rst_n),
    .start       (divide_start),
    .numerator   (divide_numerator),
    .denominator (divide_denominator),
    .done        (divide_done),
    .busy        (divide_busy),
    .quotient    (quotient)
  );

  function automatic logic [15:0] counts_for(input logic [4:0] n, input logic fine);
    return fine ? 16'(n) * 16'(FINE_CYCLES) : 16'(n) * 16'(COARSE_CYCLES);
  endfunction

  function automatic logic [3:0] slot(input logic [4:0] n);
    return 4'(n - 5'd8);
  endfunction

  // 1% of a watch count, as a table, because a divider by 100 would be a long carry chain
  function automatic logic [16:0] watch_tolerance(input logic [4:0] n);
    logic [16:0] tolerance;
    tolerance = '0;
    for (int k = 0; k < 32; k++)
      if (n == 5'(k)) tolerance = 17'(k * WATCH_CYCLES / 100);
    return tolerance;
  endfunction

  function automatic logic [16:0] distance(input logic [15:0] a, input logic [15:0] b);
    return a > b ? 17'(a - b) : 17'(b - a);
  endfunction

  function automatic logic in_range(input logic signed [18:0] value);
    return value >= 19'sd64 * 19'(CODE_MARGIN) && value <= 19'sd64 * 19'(511 - CODE_MARGIN);
  endfunction

  function automatic logic [14:0] clamp_code(input logic signed [17:0] value);
    if (value < 0) return '0;
    if (value > 18'sd32767) return 15'h7fff;
    return value[14:0];
  endfunction

  assign table_band   = table_index <= 4'd8 ? entry_band[table_index] : '0;
  assign table_code   = table_index <= 4'd8 ? entry_code[table_index] : '0;
  assign table_gain   = table_index <= 4'd8 ? entry_gain[table_index] : '0;
  assign state_number = state;
  assign target_count = counts_for(search_n, measure_fine);
  assign locked       = state == S_LOCKED && loop_locked && !retarget_pending;
  assign near_top     = integral_held > 15'(64 * (511 - MOVE_MARGIN));
  assign near_bottom  = integral_held < 15'(64 * MOVE_MARGIN);
  assign move_base    = move_up ? 9'd0 : 9'd256;
  assign five_eighths = ({3'b0, quotient[8:0]} * 12'd5) >> 3;

  // The start-up frequency of the present lock point (x_now) is worked out over four cycles from the
  // held integral: the difference, two partial products, their sum, then the sum with reference_x and
  // its clamp. A move takes it five cycles after it starts, and a retarget waits for it.
  always_comb begin
    x_sum     = $signed({9'd0, reference_x}) + 39'(drift_product >>> 6);
    rounded_n = 7'((x_target + 30'h800000) >> 24);
    x_nearest = 30'(nearest_n) << 24;
    x_offset  = x_target < x_nearest ? x_nearest - x_target : x_target - x_nearest;
  end

  always_ff @(negedge ref_in or negedge rst_n) begin
    if (!rst_n) begin
      integral_held    <= 15'(256 * 64);
      code_held        <= '0;
      code_difference  <= '0;
      drift_low        <= '0;
      drift_high       <= '0;
      drift_product    <= '0;
      x_now            <= '0;
      slope_low        <= '0;
      slope_high       <= '0;
      move_slope       <= '0;
      retarget_product <= '0;
      move_distance    <= '0;
      move_product     <= '0;
      entry_distance   <= '0;
      entry_product    <= '0;
      count_gain_low   <= '0;
      count_gain_high  <= '0;
    end else begin
      // the loop loads the preset on a request instead of advancing
      integral_held <= load_request ? load_code : integral_word;
      code_held     <= code;

      // drift pipeline
      code_difference <= $signed({1'b0, integral_held}) - $signed({1'b0, reference_code});
      drift_low       <= $signed({1'b0, reference_slope[10:0]}) * code_difference;
      drift_high      <= $signed({1'b0, reference_slope[20:11]}) * code_difference;
      drift_product   <= (38'(drift_high) <<< 11) + 38'(drift_low);
      if (x_sum < 0)
        x_now <= '0;
      else if (x_sum > 39'sh3fffffff)
        x_now <= 30'h3fffffff;
      else
        x_now <= x_sum[29:0];

      // during a move the integral holds a count's preset, so the value taken as the move began stands
      retarget_product <= 36'(retarget_n) * 36'(x_from_move ? reference_x[29:4] : x_now[29:4]);

      // products for the move and entry steps
      slope_low       <= 31'(loaded_gain) * 31'(reference_x[14:0]);
      slope_high      <= 31'(loaded_gain) * 31'(reference_x[29:15]);
      move_slope      <= (46'(slope_high) << 15) + 46'(slope_low);
      move_distance   <= distance(count, counts_for(current_n, 1'b0));
      move_product    <= 26'(move_distance) * 26'(measure_code - move_base);
      entry_distance  <= distance(target_count, count_low);
      entry_product   <= 25'(entry_distance) * 25'(gain_span);
      count_gain_low  <= 24'(count) * 24'(loaded_gain[7:0]);
      count_gain_high <= 24'(count) * 24'(loaded_gain[15:8]);
    end
  end

  // interpolated entry of the search, in Q9.6, before it is clamped to the code range
  always_comb begin
    if (quotient[47:17] != '0)
      entry_value = target_count > count_low ? 19'sh3ffff : -19'sh3ffff;
    else if (target_count > count_low)
      entry_value = $signed(19'({fine_low, 6'd0})) + $signed(19'(quotient[16:0]));
    else
      entry_value = $signed(19'({fine_low, 6'd0})) - $signed(19'(quotient[16:0]));
  end

  always_comb begin
    hold_acquisition = state == S_PHASE || state == S_CAL;
    track            = state == S_RELOCK;
    gate_cycles      = measuring ? (measure_fine ? 10'(FINE_CYCLES) : 10'(COARSE_CYCLES)) : 10'(WATCH_CYCLES);
  end

  always_ff @(negedge ref_in or negedge rst_n) begin
    if (!rst_n) begin
      state            <= S_RESET;
      step             <= '0;
      wait_count       <= '0;
      for (int k = 0; k < 9; k++) begin
        entry_band[k] <= '0;
        entry_code[k] <= '0;
        entry_gain[k] <= '0;
        entry_has_code[k] <= 1'b0;
      end
      band_retried     <= 1'b0;
      no_lock_code     <= 1'b0;
      reference_acknowledge <= 1'b1;
      reference_lost_seen   <= 1'b0;
      calibrated       <= 1'b0;
      trial_lost       <= 1'b0;
      direct           <= 1'b0;
      failed_trials    <= '0;
      search_n         <= 5'd8;
      filling          <= 1'b1;
      band_sel         <= '0;
      best_band        <= '0;
      code_sel         <= '0;
      bit_index        <= '0;
      best_distance    <= '1;
      probe            <= '0;
      fine_low         <= '0;
      fine_high        <= '0;
      count_low        <= '0;
      count_high       <= '0;
      measuring        <= 1'b0;
      measure_fine     <= 1'b0;
      measure_band     <= '0;
      measure_code     <= '0;
      measure_phase    <= '0;
      divide_start     <= 1'b0;
      divide_numerator <= '0;
      divide_denominator <= 32'd1;
      current_n        <= 5'd16;
      loaded_code      <= '0;
      loaded_gain      <= 16'd1;
      move_held        <= 1'b0;
      moving           <= 1'b0;
      move_up          <= 1'b0;
      reference_code   <= '0;
      reference_slope  <= '0;
      reference_x      <= 30'(16) << 24;
      x_from_move      <= 1'b0;
      x_capture        <= '0;
      x_target         <= '0;
      nearest_n        <= 5'd16;
      move_seen        <= 1'b0;
      started          <= 1'b0;
      retarget_pending <= 1'b0;
      retarget_n       <= 5'd16;
      run_length       <= '0;
      run_lead         <= 1'b0;
      code_sum         <= '0;
      add_code         <= 1'b0;
      watch_cycle      <= '0;
      watch_busy       <= 1'b0;
      watch_divide     <= 1'b0;
      watch_error      <= '0;
      watch_negative   <= 1'b0;
      watch_ready      <= 1'b0;
      watch_count_ready <= 1'b0;
      watch_count      <= '0;
      from_table       <= 1'b0;
      cal_low          <= '0;
      cal_high         <= '0;
      cal_mid          <= '0;
      cal_trial        <= '0;
      cal_hits         <= '0;
      hits_at_zero     <= '0;
      step_sixteenths  <= '0;
      step_codes       <= '0;
      default_keeper   <= 4'd6;
      keeper           <= 4'd6;
      cal_failed       <= 1'b0;
      table_valid      <= 1'b0;
      loss_seen        <= 1'b0;
      gain_span        <= '0;
      load_request     <= 1'b0;
      open_loop        <= 1'b1;
      code_step        <= '0;
      clear_lock       <= 1'b0;
      hold_off         <= 1'b1;
      load_band        <= '0;
      load_code        <= 15'(256 * 64);
      load_gain        <= '0;
      load_n           <= 5'd16;
      restart_request  <= 1'b0;
      count_start      <= 1'b0;
    end else begin
      load_request    <= 1'b0;
      clear_lock      <= 1'b0;
      restart_request <= 1'b0;
      count_start     <= 1'b0;
      divide_start    <= 1'b0;
      watch_ready       <= 1'b0;
      watch_count_ready <= 1'b0;
      reference_acknowledge <= 1'b0;
      add_code          <= 1'b0;

      if (add_code) code_sum <= code_sum + 25'(code_held);

      // a move's start-up frequency, from the integral as the move began
      if (x_capture != '0) begin
        x_capture <= x_capture - 3'd1;
        if (x_capture == 3'd1) reference_x <= x_now;
      end

      // register writes
      if (keeper_write) begin
        keeper         <= keeper_value;
        default_keeper <= keeper_value;
      end
      if (target_write) begin
        retarget_pending <= 1'b1;
        clear_lock       <= 1'b1;
        hold_off         <= 1'b1;
      end

      // The reference stopped: whatever ran is void. The flag stays set while the reference is away,
      // and the search starts once it is back; a table fill starts again from N = 8.
      if (reference_lost) begin
        reference_acknowledge <= 1'b1;
        reference_lost_seen   <= 1'b1;
        measuring     <= 1'b0;
        measure_phase <= 3'd0;
        open_loop     <= 1'b1;
        hold_off      <= 1'b1;
        code_step     <= '0;
        step          <= '0;
        if (state == S_RESET || state == S_BIAS) begin
          // nothing measured yet
        end else if (filling) begin
          search_n <= 5'd8;
          state    <= S_BAND;
        end else begin
          if (state == S_LOCKED) loss_seen <= 1'b1;
          search_n <= current_n;
          state    <= S_BAND;
        end
        moving <= 1'b0;
      end else if (moving && retarget_pending) begin
        // a TARGET write ends a band move, and the retarget carries the drift that the move took along
        measuring        <= 1'b0;
        measure_phase    <= 3'd0;
        retarget_n       <= target;
        retarget_pending <= 1'b0;
        step             <= '0;
        state            <= S_RETARGET;
      end else if (measuring) begin
        case (measure_phase)
          3'd0: begin
            load_band     <= measure_band;
            load_code     <= {measure_code, 6'd0};
            load_n        <= search_n;
            load_request  <= 1'b1;
            open_loop     <= 1'b1;
            wait_count    <= 11'(SETTLE_CYCLES);
            measure_phase <= 3'd1;
          end
          3'd1: begin
            if (wait_count != '0)
              wait_count <= wait_count - 11'd1;
            else if (!count_busy) begin
              count_start   <= 1'b1;
              measure_phase <= 3'd2;
            end
          end
          default: begin
            if (count_done) begin
              measuring     <= 1'b0;
              measure_phase <= 3'd0;
            end
          end
        endcase
      end else begin
        case (state)
          S_RESET: begin
            open_loop  <= 1'b1;
            hold_off   <= 1'b1;
            wait_count <= 11'(BIAS_CYCLES);
            state      <= S_BIAS;
          end

          S_BIAS: begin
            if (wait_count == '0) begin
              search_n  <= 5'd8;
              filling   <= 1'b1;
              state     <= S_BAND;
              step      <= '0;
            end else
              wait_count <= wait_count - 11'd1;
          end

          // band bits at mid code: the highest band whose mid code is not above the target
          S_BAND: begin
            case (step)
              4'd0: begin
                band_sel     <= '0;
                bit_index    <= 3'd2;
                band_retried <= 1'b0;
                step         <= 4'd1;
              end
              4'd1: begin
                measure_band <= band_sel | (3'd1 << bit_index);
                measure_code <= 9'd256;
                measure_fine <= 1'b0;
                measuring    <= 1'b1;
                step         <= 4'd2;
              end
              default: begin
                if (count <= counts_for(search_n, 1'b0))
                  band_sel <= measure_band;
                if (bit_index == '0) begin
                  probe         <= '0;
                  best_distance <= '1;
                  state         <= S_NEIGHBOUR;
                  step          <= '0;
                end else begin
                  bit_index <= bit_index - 3'd1;
                  step      <= 4'd1;
                end
              end
            endcase
          end

          // the band found and its two neighbours at mid code, keeping the nearest to the target
          S_NEIGHBOUR: begin
            case (step)
              4'd0: begin
                if (probe == 4'd3) begin
                  band_sel  <= best_band;
                  code_sel  <= '0;
                  bit_index <= 3'd4;
                  state     <= S_CODE;
                  step      <= '0;
                end else if ((probe == 4'd0 && band_sel == 3'd0) || (probe == 4'd2 && band_sel == 3'd7))
                  probe <= probe + 4'd1;
                else begin
                  measure_band <= band_sel + 3'(probe) - 3'd1;
                  measure_code <= 9'd256;
                  measure_fine <= 1'b0;
                  measuring    <= 1'b1;
                  step         <= 4'd1;
                end
              end
              default: begin
                if (distance(count, counts_for(search_n, 1'b0)) < best_distance) begin
                  best_distance <= distance(count, counts_for(search_n, 1'b0));
                  best_band     <= measure_band;
                end
                probe <= probe + 4'd1;
                step  <= '0;
              end
            endcase
          end

          // code bits 8 to 4 with coarse counts
          S_CODE: begin
            case (step)
              4'd0: begin
                measure_band <= band_sel;
                measure_code <= code_sel | (9'd16 << bit_index);
                measure_fine <= 1'b0;
                measuring    <= 1'b1;
                step         <= 4'd1;
              end
              default: begin
                if (count <= counts_for(search_n, 1'b0))
                  code_sel <= measure_code;
                if (bit_index == '0) begin
                  state <= S_FINE;
                  step  <= '0;
                end else begin
                  bit_index <= bit_index - 3'd1;
                  step      <= '0;
                end
              end
            endcase
          end

          // two fine counts around the code found
          S_FINE: begin
            case (step)
              4'd0: begin
                if (moving) begin
                  // a move counts below its guess, so the output never runs fast of the target
                  fine_low  <= code_sel < 9'd64 ? 9'd0 : code_sel - 9'd64;
                  fine_high <= code_sel < 9'd32 ? 9'd16 : code_sel - 9'd16;
                end else begin
                  fine_low  <= code_sel < 9'd16 ? 9'd0 : code_sel - 9'd16;
                  fine_high <= code_sel > 9'd479 ? 9'd511 : code_sel + 9'd32;
                end
                step <= 4'd1;
              end
              4'd1: begin
                measure_band <= band_sel;
                measure_code <= fine_low;
                measure_fine <= 1'b1;
                measuring    <= 1'b1;
                gain_span    <= 8'(fine_high - fine_low);
                step         <= 4'd2;
              end
              4'd2: begin
                count_low    <= count;
                measure_code <= fine_high;
                measuring    <= 1'b1;
                step         <= 4'd3;
              end
              default: begin
                count_high <= count;
                state      <= S_ENTRY;
                step       <= '0;
              end
            endcase
          end

          // entry code by interpolation, and the slope as a fraction of frequency a code (2^-24)
          S_ENTRY: begin
            case (step)
              4'd0: if (!divide_busy) begin
                divide_numerator   <= 48'(entry_product) << 6;
                divide_denominator <= count_high > count_low ? 32'(count_high - count_low) : 32'd1;
                divide_start       <= 1'b1;
                step               <= 4'd1;
              end
              4'd1: begin
                if (divide_done) begin
                  loaded_code <= entry_value < 0 ? 15'd0
                                 : entry_value > 19'sd32767 ? 15'h7fff : 15'(entry_value);
                  if (!in_range(entry_value) && !band_retried
                      && (entry_value < 0 ? band_sel != 3'd0 : band_sel != 3'd7)) begin
                    // the neighbour rule kept a band that ends short of the target: try the next one
                    band_retried <= 1'b1;
                    band_sel     <= entry_value < 0 ? band_sel - 3'd1 : band_sel + 3'd1;
                    code_sel     <= '0;
                    bit_index    <= 3'd4;
                    state        <= S_CODE;
                    step         <= '0;
                  end else begin
                    entry_has_code[slot(search_n)] <= filling ? in_range(entry_value)
                                                              : entry_has_code[slot(search_n)];
                    no_lock_code       <= !filling && !in_range(entry_value);
                    divide_numerator   <= count_high > count_low ? 48'(count_high - count_low) << 24 : 48'd0;
                    divide_denominator <= 32'(gain_span) * 32'(search_n) * 32'(FINE_CYCLES);
                    divide_start       <= 1'b1;
                    step               <= 4'd2;
                  end
                end
              end
              default: begin
                if (divide_done) begin
                  loaded_gain <= quotient[15:0] == '0 ? 16'd1 : quotient[15:0];
                  if (filling) begin
                    entry_band[slot(search_n)] <= band_sel;
                    entry_code[slot(search_n)] <= loaded_code;
                    entry_gain[slot(search_n)] <= quotient[15:0] == '0 ? 16'd1 : quotient[15:0];
                  end
                  if (moving) begin
                    // a move measures later drift from the code it found and that code's slope
                    reference_code  <= loaded_code;
                    reference_slope <= move_slope[45:24] > 22'h1fffff ? 21'h1fffff : move_slope[44:24];
                    moving          <= 1'b0;
                  end else if (!filling) begin
                    // a search in the entry's own band measures from the entry; elsewhere the next
                    // retarget counts
                    reference_code  <= entry_code[slot(search_n)];
                    reference_slope <= 21'(search_n) * 21'(entry_gain[slot(search_n)]);
                    reference_x     <= 30'(search_n) << 24;
                    direct          <= band_sel != entry_band[slot(search_n)];
                  end
                  if (filling && search_n != 5'd16) begin
                    search_n <= search_n + 5'd1;
                    state    <= S_BAND;
                  end else begin
                    from_table  <= filling;
                    filling     <= 1'b0;
                    table_valid <= 1'b1;
                    if (!filling && no_lock_code)
                      state <= S_GAP;
                    else
                      state <= S_LOAD;
                  end
                  step <= '0;
                end
              end
            endcase
          end

          // load an entry (start-up) or the code just found (frequency acquisition again)
          S_LOAD: begin
            if (from_table) begin
              from_table       <= 1'b0;
              current_n        <= target;
              band_sel         <= entry_band[slot(target)];
              loaded_code      <= entry_code[slot(target)];
              loaded_gain      <= entry_gain[slot(target)];
              reference_code   <= entry_code[slot(target)];
              reference_slope  <= 21'(target) * 21'(entry_gain[slot(target)]);
              reference_x      <= 30'(target) << 24;
              direct           <= 1'b0;
              retarget_pending <= 1'b0;
              if (!entry_has_code[slot(target)]) begin
                no_lock_code <= 1'b1;
                state        <= S_GAP;
              end
            end else begin
              no_lock_code    <= 1'b0;
              load_band       <= band_sel;
              load_code       <= loaded_code;
              load_gain       <= loaded_gain;
              load_n          <= current_n;
              load_request    <= 1'b1;
              restart_request <= 1'b1;
              open_loop       <= 1'b0;
              clear_lock      <= 1'b1;
              hold_off        <= 1'b1;
              watch_busy      <= 1'b0;
              watch_cycle     <= '0;
              state           <= S_PHASE;
            end
          end

          // phase acquisition, watching for evidence that pull-in failed
          S_PHASE: begin
            if (loop_locked) begin
              if (!started) begin
                cal_low   <= '0;
                cal_high  <= 5'd16;
                step      <= '0;
                clear_lock <= skip_calibration || calibrated;
                if (skip_calibration || calibrated)
                  state <= S_RELOCK;
                else
                  state <= S_CAL;
              end else begin
                hold_off <= 1'b0;
                state    <= S_LOCKED;
              end
            end else if (retarget_pending && started) begin
              retarget_n       <= target;
              retarget_pending <= 1'b0;
              step             <= '0;
              state            <= S_RETARGET;
            end else if (pull_in_failed) begin
              search_n <= current_n;
              filling  <= 1'b0;
              state    <= S_BAND;
              step     <= '0;
            end
          end

          // keeper code: binary search for the highest code whose 16 ps step reads level 2 at most half
          // the time. The bank's gain rises with the code, so the search runs over 15 - code.
          S_CAL: begin
            if (pull_in_failed || failed_trials == 4'(CAL_FAILED_TRIALS)) begin
              // lock lost during calibration: the default keeper code, then frequency acquisition
              cal_failed <= failed_trials == 4'(CAL_FAILED_TRIALS) ? 1'b1 : cal_failed;
              calibrated <= failed_trials == 4'(CAL_FAILED_TRIALS);
              keeper     <= default_keeper;
              open_loop  <= 1'b0;
              code_step  <= '0;
              search_n   <= current_n;
              filling    <= 1'b0;
              state      <= S_BAND;
              step       <= '0;
            end else case (step)
              4'd0: if (!divide_busy) begin
                divide_numerator   <= 48'd429497;     // 16 x 16 ps x 2^24 / 10 ns
                divide_denominator <= 32'(entry_gain[slot(current_n)]);
                divide_start       <= 1'b1;
                step               <= 4'd1;
              end
              4'd1: begin
                if (divide_done) begin
                  step_sixteenths <= quotient[47:12] != '0 ? 12'hfff : quotient[11:0];
                  step         <= 4'd2;
                end
              end
              4'd2: begin
                if (cal_low == cal_high) begin
                  calibrated <= 1'b1;
                  cal_failed <= cal_low == 5'd16 || (cal_low == 5'd0 && hits_at_zero == '0);
                  keeper     <= (cal_low == 5'd16 || (cal_low == 5'd0 && hits_at_zero == '0))
                                ? default_keeper : 4'd15 - cal_low[3:0];
                  clear_lock <= 1'b1;
                  state      <= S_RELOCK;
                  step       <= '0;
                end else begin
                  cal_mid    <= (cal_low + cal_high) >> 1;
                  keeper     <= 4'd15 - 4'((cal_low + cal_high) >> 1);
                  cal_trial  <= '0;
                  cal_hits   <= '0;
                  trial_lost <= 1'b0;
                  wait_count <= 11'(CAL_SETTLE);
                  step       <= 4'd3;
                end
              end
              // settle closed, then step the code for one cycle and back; a trial whose loop was
              // saturated late in its settling has lost lock, and it is repeated
              4'd3: begin
                if (wait_count < 11'(CAL_SETTLE - 4) && saturated)
                  trial_lost <= 1'b1;
                if (wait_count == '0 && (trial_lost || saturated)) begin
                  failed_trials <= failed_trials + 4'd1;
                  trial_lost    <= 1'b0;
                  wait_count    <= 11'(CAL_SETTLE);
                end else if (wait_count == '0) begin
                  open_loop  <= 1'b1;
                  step_codes <= trial_codes;
                  code_step  <= cal_trial[0] ? -$signed(trial_codes) : $signed(trial_codes);
                  step       <= 4'd4;
                end else
                  wait_count <= wait_count - 11'd1;
              end
              4'd4: begin
                code_step <= '0;
                step      <= 4'd5;
              end
              4'd5: begin
                code_step <= cal_trial[0] ? $signed(step_codes) : -$signed(step_codes);
                step      <= 4'd6;
              end
              4'd6: begin
                code_step <= '0;
                step      <= 4'd7;
              end
              // The compare after the return step holds the whole phase step. The one before it
              // misses the part of the offset cycle that falls within the divider's delay.
              default: begin
                open_loop <= 1'b0;
                if (cal_trial == 4'd15) begin
                  if (cal_mid == 5'd0) hits_at_zero <= cal_hits + 5'(magnitude >= 2'd2);
                  if (cal_hits + 5'(magnitude >= 2'd2) > 5'd8)
                    cal_low <= cal_mid + 5'd1;
                  else
                    cal_high <= cal_mid;
                  step <= 4'd2;
                end else begin
                  if (magnitude >= 2'd2) cal_hits <= cal_hits + 5'd1;
                  cal_trial  <= cal_trial + 4'd1;
                  wait_count <= 11'(CAL_SETTLE);
                  step       <= 4'd3;
                end
              end
            endcase
          end

          // relock in the tracking gear before locked is shown
          S_RELOCK: begin
            if (loop_locked && tracking) begin
              started  <= 1'b1;
              hold_off <= 1'b0;
              state    <= S_LOCKED;
            end else if (pull_in_failed) begin
              search_n <= current_n;
              filling  <= 1'b0;
              state    <= S_BAND;
              step     <= '0;
            end
          end

          // locked: a retarget, loss of lock back to frequency acquisition, or a band move
          S_LOCKED: begin
            if (retarget_pending) begin
              retarget_n       <= target;
              retarget_pending <= 1'b0;
              step             <= '0;
              state            <= S_RETARGET;
            end else if (loop_lost || (watch_count_ready
                                       && distance(watch_count, 16'(current_n) * 16'(WATCH_CYCLES))
                                          > watch_tolerance(current_n))) begin
              loss_seen <= 1'b1;
              hold_off  <= 1'b1;
              search_n  <= current_n;
              filling   <= 1'b0;
              state     <= S_BAND;
              step      <= '0;
            end else if (!hold_band && !move_held && count_done
                         && ((near_top && load_band != 3'd7) || (near_bottom && load_band != 3'd0))) begin
              // The move starts as a gate of the counter beside the loop ends, because the counter
              // can't be stopped and the loop would otherwise sit open while the gate runs out.
              move_seen  <= 1'b1;
              move_held  <= 1'b1;
              moving     <= 1'b1;
              move_up    <= near_top;
              x_capture  <= 3'd5;
              hold_off   <= 1'b1;
              clear_lock <= 1'b1;
              band_sel   <= near_top ? load_band + 3'd1 : load_band - 3'd1;
              search_n   <= current_n;
              filling    <= 1'b0;
              state      <= S_MOVE;
              step       <= '0;
            end else if (!near_top && !near_bottom)
              move_held <= 1'b0;
          end

          // Band move, counted on the slow side of the target: a band above from code 0, a band below
          // from mid code, which lies under the lock point because adjacent bands overlap by a fifth
          // or more. The present slope points at a code there, a second count five eighths of the way
          // to it gives the new band's own slope, and the two fine counts lie below the guess that
          // slope gives. The band's fraction a code falls with the code, so that guess lands short
          // of the lock point. No move starts again until the integral has left the margin, so a move
          // that comes back to its own band can't repeat.
          S_MOVE: begin
            case (step)
              4'd0: begin
                measure_band <= band_sel;
                measure_code <= move_base;
                measure_fine <= 1'b0;
                measuring    <= 1'b1;
                step         <= 4'd1;
              end
              4'd1: if (!divide_busy) begin
                count_low          <= count;
                watch_negative     <= count > counts_for(current_n, 1'b0);
                divide_numerator   <= 48'(distance(count, counts_for(current_n, 1'b0))) << 24;
                divide_denominator <= (32'(count_gain_high) << 8) + 32'(count_gain_low);
                divide_start       <= 1'b1;
                step               <= 4'd2;
              end
              4'd2: begin
                if (divide_done) begin
                  if (watch_negative) begin
                    // already fast at the first count: the guess lies below it
                    code_sel     <= move_up || quotient[47:8] != '0 ? 9'd0 : 9'd256 - 9'(quotient[7:0]);
                    band_retried <= 1'b0;
                    state        <= S_FINE;
                    step         <= '0;
                  end else begin
                    measure_code <= move_base + (quotient[47:9] != '0 || five_eighths > 12'd511 - 12'(move_base)
                                                 ? 9'd511 - move_base : 9'(five_eighths));
                    measuring    <= 1'b1;
                    step         <= 4'd3;
                  end
                end
              end
              // a cycle for the product of the count
              4'd3: if (!divide_busy) step <= 4'd10;
              4'd10: begin
                count_high         <= count;
                watch_negative     <= count > counts_for(current_n, 1'b0);
                divide_numerator   <= 48'(move_product);
                divide_denominator <= distance(count, count_low) == '0 ? 32'd1 : 32'(distance(count, count_low));
                divide_start       <= 1'b1;
                step               <= 4'd4;
              end
              default: begin
                if (divide_done) begin
                  if (watch_negative)
                    code_sel <= quotient[47:9] != '0 || 9'(quotient[8:0]) > measure_code ? 9'd0
                                                                                       : measure_code - 9'(quotient[8:0]);
                  else
                    code_sel <= quotient[47:9] != '0 || 10'(quotient[8:0]) + 10'(measure_code) > 10'd511
                                ? 9'd511 : measure_code + 9'(quotient[8:0]);
                  band_retried <= 1'b0;
                  state        <= S_FINE;
                  step         <= '0;
                end
              end
            endcase
          end

          // The target's start-up frequency at today's drift is N x x_now / current N. The entry
          // nearest it is loaded with the rest carried through that entry's slope, so a drift is never
          // carried in one band's codes into another's. Where that code falls outside the entry's
          // band, or there is no reference (after a gap or a search in a foreign band), the entry is
          // counted instead. The target was latched as the retarget began, so a write during a count
          // runs again afterwards.
          S_RETARGET: begin
            // The loop stays closed at the old N while the entry is worked out, so its lock detector is
            // held clear, or phase acquisition would take that lock for the new N's.
            clear_lock <= 1'b1;
            case (step)
              4'd0: if (!entry_has_code[slot(retarget_n)]) begin
                current_n    <= retarget_n;
                no_lock_code <= 1'b1;
                moving       <= 1'b0;
                state        <= S_GAP;
              end else if (direct) begin
                nearest_n <= retarget_n;
                moving    <= 1'b0;
                step      <= 4'd4;
              end else if (!divide_busy) begin
                x_from_move <= moving;
                moving      <= 1'b0;
                wait_count  <= 11'd5;
                step        <= 4'd9;
              end
              // x_now of the integral as the retarget began, and its product; at 2^-20 the numerator
              // stays below 2^32
              4'd9: begin
                if (wait_count != '0)
                  wait_count <= wait_count - 11'd1;
                else begin
                  divide_numerator   <= 48'(retarget_product);
                  divide_denominator <= 32'(current_n);
                  divide_start       <= 1'b1;
                  step               <= 4'd1;
                end
              end
              4'd1: begin
                if (divide_done) begin
                  x_target <= quotient[47:26] != '0 ? 30'h3fffffff : {quotient[25:0], 4'd0};
                  step     <= 4'd2;
                end
              end
              4'd2: begin
                if (rounded_n < 7'd8 || !entry_has_code[slot(5'(rounded_n < 7'd8 ? 7'd8 : rounded_n > 7'd16 ? 7'd16 : rounded_n))]) begin
                  // no entry near the target: count the target's own
                  nearest_n <= retarget_n;
                  step      <= 4'd4;
                end else begin
                  nearest_n <= 5'(rounded_n > 7'd16 ? 7'd16 : rounded_n);
                  step      <= 4'd3;
                end
              end
              4'd3: if (!divide_busy) begin
                watch_negative     <= x_target < x_nearest;
                divide_numerator   <= {12'd0, x_offset, 6'd0};
                divide_denominator <= 32'(nearest_n) * 32'(entry_gain[slot(nearest_n)]);
                divide_start       <= 1'b1;
                step               <= 4'd8;
              end
              4'd8: begin
                if (divide_done) begin
                  if (quotient[47:16] == '0 && in_range(watch_negative
                        ? $signed(19'(entry_code[slot(nearest_n)])) - $signed(19'(quotient[15:0]))
                        : $signed(19'(entry_code[slot(nearest_n)])) + $signed(19'(quotient[15:0])))) begin
                    current_n       <= retarget_n;
                    band_sel        <= entry_band[slot(nearest_n)];
                    loaded_gain     <= entry_gain[slot(nearest_n)];
                    loaded_code     <= watch_negative ? entry_code[slot(nearest_n)] - 15'(quotient[15:0])
                                                      : entry_code[slot(nearest_n)] + 15'(quotient[15:0]);
                    reference_code  <= entry_code[slot(nearest_n)];
                    reference_slope <= 21'(nearest_n) * 21'(entry_gain[slot(nearest_n)]);
                    reference_x     <= 30'(nearest_n) << 24;
                    moving          <= 1'b0;
                    state           <= S_LOAD;
                    step            <= '0;
                  end else
                    step <= 4'd4;
                end
              end
              // counted at the entry: the error in codes is the count's error over the slope
              4'd4: begin
                search_n     <= retarget_n;
                measure_band <= entry_band[slot(nearest_n)];
                measure_code <= entry_code[slot(nearest_n)][14:6];
                measure_fine <= 1'b1;
                measuring    <= 1'b1;
                step         <= 4'd5;
              end
              4'd5: if (!divide_busy) begin
                watch_negative     <= count > target_count;
                divide_numerator   <= 48'(distance(count, target_count)) << 30;
                divide_denominator <= 32'(entry_gain[slot(nearest_n)]) * 32'(retarget_n) * 32'(FINE_CYCLES);
                divide_start       <= 1'b1;
                step               <= 4'd6;
              end
              default: begin
                if (divide_done) begin
                  current_n <= retarget_n;
                  moving    <= 1'b0;
                  if (quotient[47:16] == '0 && in_range(watch_negative
                        ? $signed(19'({measure_code, 6'd0})) - $signed(19'(quotient[15:0]))
                        : $signed(19'({measure_code, 6'd0})) + $signed(19'(quotient[15:0])))) begin
                    band_sel        <= entry_band[slot(nearest_n)];
                    loaded_gain     <= entry_gain[slot(nearest_n)];
                    loaded_code     <= watch_negative ? 15'({measure_code, 6'd0}) - 15'(quotient[15:0])
                                                      : 15'({measure_code, 6'd0}) + 15'(quotient[15:0]);
                    reference_code  <= entry_code[slot(nearest_n)];
                    reference_slope <= 21'(nearest_n) * 21'(entry_gain[slot(nearest_n)]);
                    reference_x     <= 30'(nearest_n) << 24;
                    direct          <= 1'b0;
                    state           <= S_LOAD;
                  end else begin
                    // beyond the entry's band: frequency acquisition for the new N
                    search_n <= retarget_n;
                    filling  <= 1'b0;
                    state    <= S_BAND;
                  end
                  step <= '0;
                end
              end
            endcase
          end

          // no lock code for this N: the loop stays open until the next target
          S_GAP: begin
            open_loop <= 1'b1;
            hold_off  <= 1'b1;
            direct    <= 1'b1;
            if (retarget_pending) begin
              retarget_n       <= target;
              retarget_pending <= 1'b0;
              step             <= '0;
              state            <= S_RETARGET;
            end
          end

          default: state <= S_RESET;
        endcase
      end

      // counter and saturated run beside the closed loop
      if (!measuring && (state == S_PHASE || state == S_CAL || state == S_RELOCK || state == S_LOCKED)) begin
        if (saturated && (run_length == '0 || lead == run_lead))
          run_length <= run_length == 9'h1ff ? run_length : run_length + 9'd1;
        else
          run_length <= saturated ? 9'd1 : 9'd0;
        run_lead <= lead;

        if (!watch_busy && !watch_divide && !count_busy) begin
          count_start <= 1'b1;
          watch_busy  <= 1'b1;
          watch_cycle <= '0;
          code_sum    <= '0;
        end else if (watch_busy) begin
          if (watch_cycle != 10'(WATCH_CYCLES)) begin
            watch_cycle <= watch_cycle + 10'd1;
            add_code    <= 1'b1;
          end
          if (count_done) begin
            watch_busy        <= 1'b0;
            watch_count       <= count;
            watch_count_ready <= 1'b1;
            if ((state == S_PHASE || state == S_RELOCK) && !divide_busy) begin
              // entry error in codes: counted error over the slope, less the code's own move
              watch_divide       <= 1'b1;
              watch_negative     <= count < 16'(current_n) * 16'(WATCH_CYCLES);
              divide_numerator   <= 48'(distance(count, 16'(current_n) * 16'(WATCH_CYCLES))) << 30;
              divide_denominator <= 32'(loaded_gain) * 32'(current_n) * 32'(WATCH_CYCLES);
              divide_start       <= 1'b1;
            end
          end
        end else if (watch_divide && divide_done) begin
          watch_divide <= 1'b0;
          watch_ready  <= 1'b1;
          watch_error  <= (watch_negative ? -$signed(18'(quotient[16:0])) : $signed(18'(quotient[16:0])))
                          - ($signed(18'(code_sum[24:2])) - $signed(18'(loaded_code)));
        end
      end else begin
        run_length   <= '0;
        watch_busy   <= 1'b0;
        watch_divide <= 1'b0;
      end
    end
  end

endmodule
