module rx_sequencer #(
  parameter int DISCARD_WORDS = 16,
  parameter int CAL_WORDS = 8,
  parameter int VERIFY_WORDS = 64,
  parameter int WATCHDOG_CYCLES = 256,
  parameter int LOCK_TIMEOUT_CYCLES = 4096,
  parameter int TRACK_PERIOD_WORDS = 512,
  parameter int TRACK_WORDS = 32,
  parameter int TRACK_H1_RANGE = 8,
  parameter int CENTRE_RAISE = 1,
  parameter int CENTRE_STEP = 1,
  parameter int LEVEL_SHIFT = 8,
  parameter int LEVEL_SHIFTS = 3,
  parameter int REF_DEFAULT = 4,
  parameter int REF_TOLERANCE = 8,
  parameter int DELAY_START = 64
) (
  input  logic        clk,
  input  logic        rst_n,

  input  logic        start,
  input  logic        clear,
  input  logic [7:0]  words_per_point,
  input  logic        trim_polarity,
  input  logic        track_enable,

  input  logic        override_on,
  input  logic [6:0]  override_delay,
  input  logic [4:0]  override_h1,
  input  logic [2:0]  override_ref,
  input  logic [23:0] override_trims,
  input  logic        override_cal,
  input  logic        override_force_en,
  input  logic        override_force_val,

  input  logic        errors_valid,
  input  logic [4:0]  errors,
  input  logic [15:0] checked_word,
  input  logic        checker_lock,
  output logic        checker_restart,

  output logic [6:0]  delay_gray,
  output logic [6:0]  delay_code,
  output logic [4:0]  h1_code,
  output logic [2:0]  ref_code,
  output logic [23:0] trim_codes,
  output logic        cal,
  output logic        force_en,
  output logic        force_val,
  output logic [6:0]  common_offset,

  output logic [3:0]  state_code,
  output logic        done,
  output logic        fail,
  output logic        timeout,
  output logic        lock,
  output logic [3:0]  cal_fail,
  output logic [15:0] window_errors
);

  typedef enum logic [3:0] {
    IDLE   = 4'd0,
    CAL    = 4'd1,
    REF    = 4'd2,
    SWEEP  = 4'd3,
    CENTRE = 4'd4,
    LOCK   = 4'd5,
    TRACK  = 4'd6,
    FAIL   = 4'd7,
    LEVEL  = 4'd8
  } state_type;

  state_type  state;
  logic [3:0] step;

  // working codes
  logic [6:0]        delay;
  logic [4:0]        h1;
  logic [2:0]        reference;
  logic [5:0]        trim [4];
  logic signed [7:0] offset;
  logic              cal_on, force_on, force_value;

  // measurement
  logic        measuring;
  logic [4:0]  discard_left;
  logic [8:0]  words_left;
  logic [15:0] error_sum;
  logic [6:0]  ones_a, ones_b;

  // delay walk
  logic       walking;
  logic [6:0] walk_target;

  // calibration
  logic       pass_lo;
  logic [2:0] sar_bit;
  logic       sar_final;

  // runs of error-free points, shared by the sweeps
  logic signed [7:0] run_low, run_high, best_low;
  logic [7:0]        run_length, best_length;
  logic [4:0]        best_h1;
  logic              ascending;

  // second pass over a candidate run
  logic [6:0]        verify_high, resume_delay;
  logic signed [7:0] verify_run_low, verify_best_low, candidate_low, best_raw_low;
  logic [7:0]        verify_run_length, verify_best_length, candidate_length, best_raw_length;
  logic              verify_bounded;

  // ref code search
  logic [7:0] best_distance, ones_total, ones_distance;
  logic [2:0] reference_pick;
  assign ones_total = 8'(ones_a) + 8'(ones_b);
  assign ones_distance = (ones_total > 8'(8 * CAL_WORDS)) ? ones_total - 8'(8 * CAL_WORDS) : 8'(8 * CAL_WORDS) - ones_total;

  // trained codes
  logic [6:0]        delay_centre, early_offset, late_offset, early_probe, late_probe;
  logic [4:0]        h1_pick, h1_centre;
  logic signed [7:0] offset_centre, low_probe, high_probe, offset_min, offset_max;

  // h1 centring
  logic [1:0]        level_phase;
  logic [4:0]        h1_low, h1_high, h1_trained;
  logic              h1_low_bounded;
  logic signed [6:0] forced_edge, forced_edge_hi;
  logic              h1_track_on;
  logic              second_sweep;
  // common offset that moves the thresholds off the eye's middle while code 31 still passes
  logic [1:0]        level_shifts;

  localparam logic [1:0] LEVEL_DOWN = 2'd0;
  localparam logic [1:0] LEVEL_UP = 2'd1;
  localparam logic [1:0] LEVEL_FORCED = 2'd2;
  localparam logic [1:0] LEVEL_PICK = 2'd3;

  // h1 code 0 lies half a step below zero, so DFE code c and forced code 1 - c mirror each other
  logic signed [6:0] forced_least, h1_lower;
  logic signed [7:0] h1_middle;
  logic [4:0]        h1_level;
  assign forced_least = (forced_edge_hi < forced_edge) ? forced_edge_hi : forced_edge;
  assign h1_lower = h1_low_bounded ? $signed({2'b00, h1_low}) : (forced_least >= 7'sd1 ? 7'sd1 - forced_least : 7'sd0);
  assign h1_middle = ($signed({h1_lower[6], h1_lower}) + $signed({3'b000, h1_high})) >>> 1;
  // a middle below code 0 means a negative first post-cursor, which code 0 serves best
  assign h1_level = h1_middle < 0 ? 5'd0 : h1_middle[4:0];

  // tracking
  logic [9:0]  track_count;
  logic [7:0]  probe_sum;
  assign probe_sum = {1'b0, early_probe} + {1'b0, late_probe};
  logic [15:0] errors_early, errors_late, errors_low, errors_high, errors_h1_low, errors_h1_high;

  // h1 probes of tracking, the lower one mirrored into forced mode below code 0
  logic signed [7:0] h1_low_probe;
  logic [4:0]        h1_high_probe, h1_probe_mirror;
  logic              h1_probes_inside;
  assign h1_probe_mirror = 5'(8'sd1 - h1_low_probe);
  // a probe held at the end of the DAC's range has no edge to follow, so h1 stays
  assign h1_probes_inside = h1_track_on && h1_high_probe != 5'd31 && h1_low_probe != -8'sd30;

  // twice the middle of each pair of probes
  logic signed [8:0] offset_probe_sum, h1_probe_sum;
  assign offset_probe_sum = $signed({low_probe[7], low_probe}) + $signed({high_probe[7], high_probe});
  assign h1_probe_sum = $signed({h1_low_probe[7], h1_low_probe}) + $signed({4'b0000, h1_high_probe});

  logic [8:0]  watchdog;
  logic [12:0] lock_timer;

  logic [1:0] pass_slicer_a, pass_slicer_b;
  assign pass_slicer_a = pass_lo ? 2'd1 : 2'd0;
  assign pass_slicer_b = pass_lo ? 2'd3 : 2'd2;

  logic majority_a, majority_b, raise_a, raise_b;
  assign majority_a = ones_a > 7'(4 * CAL_WORDS);
  assign majority_b = ones_b > 7'(4 * CAL_WORDS);
  // a slicer whose decisions lean to 1 needs its trip point raised
  assign raise_a = majority_a ^ trim_polarity;
  assign raise_b = majority_b ^ trim_polarity;

  logic [5:0] trim_low_bound, trim_high_bound;
  always_comb begin
    trim_low_bound = trim[0];
    trim_high_bound = trim[0];
    for (int slicer = 1; slicer < 4; slicer++) begin
      if (trim[slicer] < trim_low_bound) trim_low_bound = trim[slicer];
      if (trim[slicer] > trim_high_bound) trim_high_bound = trim[slicer];
    end
  end

  // The thresholds move toward the side that binds both the forced edge and the DFE's upper edge,
  // so both edges come in by the same amount and their middle stays on the post-cursor.
  logic              level_up, level_room;
  logic signed [8:0] level_offset;
  // forced edges cut alike at code 31 leave the side unknown, and the next pass tells it
  assign level_up = forced_edge_hi <= forced_edge;
  assign level_offset = $signed({offset[7], offset}) + ((level_up ^ trim_polarity) ? 9'(LEVEL_SHIFT) : -9'(LEVEL_SHIFT));
  assign level_room = level_offset >= -$signed({3'b000, trim_low_bound}) && level_offset <= 9'sd63 - $signed({3'b000, trim_high_bound})
                      && 32'(level_shifts) < LEVEL_SHIFTS;

  logic run_better, raw_better, verify_run_better;
  assign run_better = run_length > best_length || (run_length == best_length && run_low < best_low);
  // against the best's run as the sweep saw it, before its second pass
  assign raw_better = run_length > best_raw_length || (run_length == best_raw_length && run_low < best_raw_low);
  assign verify_run_better = verify_run_length > verify_best_length
                             || (verify_run_length == verify_best_length && verify_run_low < verify_best_low);

  function automatic logic [5:0] saturate_trim(input logic [5:0] base, input logic signed [7:0] shift);
    logic signed [8:0] sum;
    sum = $signed({3'b000, base}) + 9'(shift);
    if (sum < 0) return 6'd0;
    if (sum > 63) return 6'd63;
    return 6'(sum);
  endfunction

  // a probe never sits on an end code, where the eye may go on past the line's range
  function automatic logic [6:0] clamp_probe(input logic signed [8:0] value);
    if (value < 1) return 7'd1;
    if (value > 126) return 7'd126;
    return 7'(value);
  endfunction

  logic [5:0] trim_sum [4];
  always_comb
    for (int slicer = 0; slicer < 4; slicer++)
      trim_sum[slicer] = saturate_trim(trim[slicer], offset);

  logic error_free;
  assign error_free = error_sum == '0;

  logic watchdog_expired;
  assign watchdog_expired = state != IDLE && state != FAIL && !errors_valid && watchdog == 9'(WATCHDOG_CYCLES - 1);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= IDLE;
      step <= '0;
      delay <= 7'(DELAY_START);
      h1 <= '0;
      reference <= 3'(REF_DEFAULT);
      for (int slicer = 0; slicer < 4; slicer++) trim[slicer] <= 6'd32;
      offset <= '0;
      cal_on <= 1'b0;
      force_on <= 1'b0;
      force_value <= 1'b0;
      measuring <= 1'b0;
      discard_left <= '0;
      words_left <= '0;
      error_sum <= '0;
      ones_a <= '0;
      ones_b <= '0;
      walking <= 1'b0;
      walk_target <= '0;
      pass_lo <= 1'b0;
      sar_bit <= '0;
      sar_final <= 1'b0;
      run_low <= '0;
      run_high <= '0;
      run_length <= '0;
      best_low <= '0;
      best_length <= '0;
      best_h1 <= '0;
      ascending <= 1'b1;
      verify_high <= '0;
      resume_delay <= '0;
      verify_run_low <= '0;
      verify_run_length <= '0;
      verify_best_low <= '0;
      verify_best_length <= '0;
      candidate_low <= '0;
      candidate_length <= '0;
      best_raw_low <= '0;
      best_raw_length <= '0;
      verify_bounded <= 1'b0;
      best_distance <= '0;
      reference_pick <= 3'(REF_DEFAULT);
      delay_centre <= '0;
      early_offset <= '0;
      late_offset <= '0;
      early_probe <= '0;
      late_probe <= '0;
      h1_pick <= '0;
      h1_centre <= '0;
      offset_centre <= '0;
      low_probe <= '0;
      high_probe <= '0;
      offset_min <= '0;
      offset_max <= '0;
      track_count <= '0;
      errors_early <= '0;
      errors_late <= '0;
      errors_low <= '0;
      errors_high <= '0;
      errors_h1_low <= '0;
      errors_h1_high <= '0;
      level_phase <= LEVEL_PICK;
      h1_low <= '0;
      h1_high <= '0;
      h1_trained <= '0;
      h1_low_bounded <= 1'b0;
      forced_edge <= '0;
      forced_edge_hi <= '0;
      h1_low_probe <= '0;
      h1_high_probe <= '0;
      h1_track_on <= 1'b0;
      level_shifts <= '0;
      second_sweep <= 1'b0;
      watchdog <= '0;
      lock_timer <= '0;
      checker_restart <= 1'b0;
      done <= 1'b0;
      fail <= 1'b0;
      timeout <= 1'b0;
      lock <= 1'b0;
      cal_fail <= '0;
      window_errors <= '0;
    end else begin
      checker_restart <= 1'b0;

      // measurement window
      if (measuring && errors_valid) begin
        if (discard_left != '0) begin
          discard_left <= discard_left - 5'd1;
        end else begin
          if (error_sum + 16'(errors) >= error_sum)
            error_sum <= error_sum + 16'(errors);
          else
            error_sum <= 16'hffff;
          ones_a <= ones_a + 7'($countones(checked_word & 16'h5555));
          ones_b <= ones_b + 7'($countones(checked_word & 16'haaaa));
          words_left <= words_left - 9'd1;
          if (words_left == 9'd1) begin
            measuring <= 1'b0;
            window_errors <= (error_sum + 16'(errors) >= error_sum) ? error_sum + 16'(errors) : 16'hffff;
          end
        end
      end

      // error sum while idle
      if (clear)
        window_errors <= '0;
      else if (state == IDLE && errors_valid)
        window_errors <= (window_errors + 16'(errors) >= window_errors) ? window_errors + 16'(errors) : 16'hffff;

      // one delay step a cycle, because rx_dly must never see a jump
      if (walking) begin
        if (delay < walk_target) delay <= delay + 7'd1;
        else if (delay > walk_target) delay <= delay - 7'd1;
        else walking <= 1'b0;
      end

      // watchdog
      if (state == IDLE || state == FAIL || errors_valid)
        watchdog <= '0;
      else if (!watchdog_expired)
        watchdog <= watchdog + 9'd1;

      if (start) begin
        state <= CAL;
        step <= '0;
        done <= 1'b0;
        fail <= 1'b0;
        timeout <= 1'b0;
        lock <= 1'b0;
        cal_fail <= '0;
        measuring <= 1'b0;
        walking <= 1'b0;
        cal_on <= 1'b1;
        force_on <= 1'b1;
        force_value <= 1'b1;
        h1 <= '0;
        offset <= '0;
        for (int slicer = 0; slicer < 4; slicer++) trim[slicer] <= 6'd32;
        pass_lo <= 1'b0;
        sar_bit <= 3'd5;
        sar_final <= 1'b0;
        second_sweep <= 1'b0;
      end else if (watchdog_expired) begin
        state <= FAIL;
        fail <= 1'b1;
        timeout <= 1'b1;
        lock <= 1'b0;
        measuring <= 1'b0;
        walking <= 1'b0;
      end else begin
        case (state)
          IDLE, FAIL: ;

          // offset calibration
          CAL:
            case (step)
              4'd0: begin
                measuring <= 1'b1;
                discard_left <= 5'(DISCARD_WORDS);
                words_left <= 9'(CAL_WORDS);
                error_sum <= '0;
                ones_a <= '0;
                ones_b <= '0;
                step <= 4'd1;
              end
              4'd1:
                if (!measuring) begin
                  step <= 4'd0;
                  if (!sar_final) begin
                    if (!raise_a) trim[pass_slicer_a][sar_bit] <= 1'b0;
                    if (!raise_b) trim[pass_slicer_b][sar_bit] <= 1'b0;
                    if (sar_bit == '0)
                      sar_final <= 1'b1;
                    else begin
                      trim[pass_slicer_a][sar_bit - 3'd1] <= 1'b1;
                      trim[pass_slicer_b][sar_bit - 3'd1] <= 1'b1;
                      sar_bit <= sar_bit - 3'd1;
                    end
                  end else begin
                    // the final majority tells whether the code at an end still points beyond it
                    if ((trim[pass_slicer_a] == 6'd63 && raise_a) || (trim[pass_slicer_a] == 6'd0 && !raise_a))
                      cal_fail[pass_slicer_a] <= 1'b1;
                    if ((trim[pass_slicer_b] == 6'd63 && raise_b) || (trim[pass_slicer_b] == 6'd0 && !raise_b))
                      cal_fail[pass_slicer_b] <= 1'b1;
                    sar_final <= 1'b0;
                    sar_bit <= 3'd5;
                    if (!pass_lo) begin
                      pass_lo <= 1'b1;
                      force_value <= 1'b0;
                    end else
                      step <= 4'd2;
                  end
                end
              4'd2:
                if (cal_fail != '0) begin
                  state <= FAIL;
                  fail <= 1'b1;
                end else begin
                  cal_on <= 1'b0;
                  force_value <= 1'b0;
                  reference <= '0;
                  best_distance <= 8'hff;
                  run_length <= '0;
                  best_length <= '0;
                  best_low <= '0;
                  state <= REF;
                  step <= '0;
                end
              default: step <= '0;
            endcase

          // coarse centring by ref_code
          REF:
            case (step)
              4'd0: begin
                measuring <= 1'b1;
                discard_left <= 5'(DISCARD_WORDS);
                words_left <= 9'(CAL_WORDS);
                error_sum <= '0;
                ones_a <= '0;
                ones_b <= '0;
                step <= 4'd1;
              end
              4'd1:
                if (!measuring) begin
                  step <= 4'd0;
                  if (ones_distance < best_distance) begin
                    best_distance <= ones_distance;
                    reference_pick <= reference;
                  end
                  if (ones_distance <= 8'(REF_TOLERANCE)) begin
                    run_length <= run_length + 8'd1;
                    run_high <= 8'(reference);
                    if (run_length == '0) run_low <= 8'(reference);
                  end else begin
                    run_length <= '0;
                    if (run_length != '0 && run_better) begin
                      best_length <= run_length;
                      best_low <= run_low;
                    end
                  end
                  if (reference == 3'd7)
                    step <= 4'd2;
                  else
                    reference <= reference + 3'd1;
                end
              4'd2: begin
                // run still open at the top
                if (run_length != '0 && run_better) begin
                  best_length <= run_length;
                  best_low <= run_low;
                end
                step <= 4'd3;
              end
              4'd3: begin
                // every code inside an open eye reads about half ones, so the middle of them is taken
                if (best_length != '0)
                  reference <= 3'(best_low + 8'((best_length - 8'd1) >> 1));
                else
                  reference <= reference_pick;
                force_on <= 1'b0;
                walking <= 1'b1;
                walk_target <= '0;
                state <= SWEEP;
                step <= '0;
                h1 <= '0;
                ascending <= 1'b1;
                run_length <= '0;
                best_length <= '0;
                best_low <= '0;
                best_raw_length <= '0;
                best_raw_low <= '0;
              end
              default: step <= '0;
            endcase

          // serpentine delay and h1 sweep
          SWEEP:
            case (step)
              4'd0:
                if (!walking) begin
                  measuring <= 1'b1;
                  discard_left <= 5'(DISCARD_WORDS);
                  words_left <= (words_per_point == '0) ? 9'd1 : 9'(words_per_point);
                  error_sum <= '0;
                  step <= 4'd1;
                end
              4'd1:
                if (!measuring) begin
                  step <= 4'd2;
                  if (error_free) begin
                    run_length <= run_length + 8'd1;
                    if (run_length == '0) begin
                      run_low <= 8'(delay);
                      run_high <= 8'(delay);
                    end else if (ascending)
                      run_high <= 8'(delay);
                    else
                      run_low <= 8'(delay);
                  end else begin
                    run_length <= '0;
                    // a run that touches an end code may be part of a wider eye
                    if (run_length != '0 && run_low != 8'sd0 && run_high != 8'sd127 && raw_better) begin
                      // a closed band one code wide can read clean in a short point and join two eyes
                      candidate_low <= run_low;
                      candidate_length <= run_length;
                      verify_high <= 7'(run_high + 8'sd1);
                      resume_delay <= delay;
                      walking <= 1'b1;
                      walk_target <= 7'(run_low - 8'sd1);
                      verify_bounded <= 1'b0;
                      verify_run_length <= '0;
                      verify_best_length <= '0;
                      verify_best_low <= '0;
                      step <= 4'd4;
                    end
                  end
                end
              4'd2:
                if (!walking) begin
                  step <= 4'd0;
                  if ((ascending && delay == 7'd127) || (!ascending && delay == 7'd0)) begin
                    run_length <= '0;
                    ascending <= !ascending;
                    if (h1 == 5'd31 || second_sweep)
                      step <= 4'd3;
                    else
                      h1 <= h1 + 5'd1;
                  end else if (ascending)
                    delay <= delay + 7'd1;
                  else
                    delay <= delay - 7'd1;
                end
              4'd3:
                if (best_length == '0 && second_sweep) begin
                  // no bounded run at the centred h1, so the first pick's delay stays
                  walking <= 1'b1;
                  walk_target <= delay_centre;
                  state <= CENTRE;
                  step <= '0;
                end else if (best_length == '0) begin
                  state <= FAIL;
                  fail <= 1'b1;
                end else begin
                  // h1 is centred at the first pick's delay, and again at the second pass's,
                  // because the post-cursor moves with the sampling instant
                  delay_centre <= 7'(best_low + 8'(best_length >> 1));
                  early_offset <= 7'(best_length >> 1) + 7'd1;
                  late_offset <= 7'(best_length - (best_length >> 1));
                  if (!second_sweep) begin
                    h1_pick <= best_h1;
                    h1 <= best_h1;
                  end
                  walking <= 1'b1;
                  walk_target <= 7'(best_low + 8'(best_length >> 1));
                  level_phase <= LEVEL_PICK;
                  h1_low <= second_sweep ? h1_pick : best_h1;
                  h1_high <= second_sweep ? h1_pick : best_h1;
                  h1_low_bounded <= 1'b0;
                  forced_edge <= -7'sd1;
                  forced_edge_hi <= -7'sd1;
                  h1_track_on <= 1'b0;
                  level_shifts <= '0;
                  state <= LEVEL;
                  step <= '0;
                end

              // the candidate and the failing codes either side again, upward, each over the longer window
              4'd4:
                if (!walking) begin
                  measuring <= 1'b1;
                  discard_left <= 5'(DISCARD_WORDS);
                  words_left <= 9'(VERIFY_WORDS);
                  error_sum <= '0;
                  step <= 4'd5;
                end
              4'd5:
                if (!measuring) begin
                  step <= 4'd4;
                  if (error_free) begin
                    verify_run_length <= verify_run_length + 8'd1;
                    if (verify_run_length == '0) verify_run_low <= 8'(delay);
                  end else begin
                    // only a run with a failing code of this pass below it counts
                    verify_run_length <= '0;
                    verify_bounded <= 1'b1;
                    if (verify_run_length != '0 && verify_bounded && verify_run_better) begin
                      verify_best_length <= verify_run_length;
                      verify_best_low <= verify_run_low;
                    end
                  end
                  // a run still open at the code above the candidate has no failing code above it
                  if (delay == verify_high)
                    step <= 4'd6;
                  else
                    delay <= delay + 7'd1;
                end
              4'd6: begin
                if (verify_best_length > best_length
                    || (verify_best_length == best_length && verify_best_length != '0 && verify_best_low < best_low)) begin
                  best_length <= verify_best_length;
                  best_low <= verify_best_low;
                  best_h1 <= h1;
                  best_raw_length <= candidate_length;
                  best_raw_low <= candidate_low;
                end
                walking <= 1'b1;
                walk_target <= resume_delay;
                step <= 4'd2;
              end
              default: step <= '0;
            endcase

          // h1 centring at the picked delay, and again at the trained delay
          LEVEL:
            case (step)
              4'd0:
                if (!walking) begin
                  measuring <= 1'b1;
                  discard_left <= 5'(DISCARD_WORDS);
                  words_left <= 9'(VERIFY_WORDS);
                  error_sum <= '0;
                  step <= 4'd1;
                end
              4'd1:
                if (!measuring) begin
                  step <= 4'd0;
                  case (level_phase)
                    LEVEL_PICK:
                      if (!error_free && level_shifts != '0) begin
                        // the last pass's middle fails with the thresholds moved, so that middle stays
                        offset <= '0;
                        step <= 4'd3;
                      end else if (!error_free)
                        // the pick fails the longer window, so it is kept and h1 is not tracked
                        step <= 4'd3;
                      else if (h1 == '0)
                        level_phase <= LEVEL_UP;
                      else begin
                        h1 <= h1 - 5'd1;
                        level_phase <= LEVEL_DOWN;
                      end
                    LEVEL_DOWN:
                      if (!error_free) begin
                        h1_low_bounded <= 1'b1;
                        h1 <= h1_high;
                        level_phase <= LEVEL_UP;
                      end else begin
                        h1_low <= h1;
                        if (h1 == '0) begin
                          h1 <= h1_high;
                          level_phase <= LEVEL_UP;
                        end else
                          h1 <= h1 - 5'd1;
                      end
                    LEVEL_UP: begin
                      // the first visit repeats the highest clean code
                      if (error_free) h1_high <= h1;
                      if (error_free && h1 != 5'd31)
                        h1 <= h1 + 5'd1;
                      else if (h1_low_bounded)
                        step <= 4'd2;
                      else begin
                        // clean down to code 0, so the lower edge is found through forced mode
                        force_on <= 1'b1;
                        force_value <= 1'b1;
                        h1 <= '0;
                        level_phase <= LEVEL_FORCED;
                      end
                    end
                    default: begin
                      if (error_free && force_value) forced_edge_hi <= 7'(h1);
                      if (error_free && !force_value) forced_edge <= 7'(h1);
                      if (error_free && h1 != 5'd31)
                        h1 <= h1 + 5'd1;
                      else if (force_value) begin
                        force_value <= 1'b0;
                        h1 <= '0;
                      end else begin
                        force_on <= 1'b0;
                        step <= 4'd2;
                      end
                    end
                  endcase
                end
              4'd2: begin
                // middle of the passing h1 codes, the lower of two middles
                h1_pick <= h1_level;
                // tracking's probes belong to the thresholds without a shift
                if (level_shifts == '0) begin
                  h1_low_probe <= ($signed({h1_lower[6], h1_lower}) < -8'sd29) ? -8'sd30 : $signed({h1_lower[6], h1_lower}) - 8'sd1;
                  h1_high_probe <= (h1_high == 5'd31) ? 5'd31 : h1_high + 5'd1;
                  h1_track_on <= 1'b1;
                end
                if (h1_high == 5'd31 && !h1_low_bounded && level_room) begin
                  // code 31 passes, so the upper edge lies beyond the DAC: both edges are measured again
                  // with the thresholds moved further to the binding side
                  level_shifts <= level_shifts + 2'd1;
                  offset <= 8'(level_offset);
                  h1 <= h1_level;
                  h1_low <= h1_level;
                  h1_high <= h1_level;
                  forced_edge <= -7'sd1;
                  forced_edge_hi <= -7'sd1;
                  level_phase <= LEVEL_PICK;
                  step <= '0;
                end else begin
                  offset <= '0;
                  step <= 4'd3;
                end
              end
              4'd3: begin
                h1 <= h1_pick;
                h1_trained <= h1_pick;
                h1_centre <= (h1_pick > 5'(31 - CENTRE_RAISE)) ? 5'd31 : h1_pick + 5'(CENTRE_RAISE);
                step <= '0;
                if (second_sweep)
                  state <= CENTRE;
                else begin
                  // the delay run is found again at the kept h1, where the eye is widest
                  second_sweep <= 1'b1;
                  walking <= 1'b1;
                  walk_target <= '0;
                  ascending <= 1'b1;
                  run_length <= '0;
                  best_length <= '0;
                  best_low <= '0;
                  best_raw_length <= '0;
                  best_raw_low <= '0;
                  state <= SWEEP;
                end
              end
              default: step <= '0;
            endcase

          // fine centring by common offset
          CENTRE:
            case (step)
              4'd0: if (!walking) begin
                h1 <= h1_centre;
                offset_min <= -$signed({2'b00, trim_low_bound});
                offset_max <= 8'sd63 - $signed({2'b00, trim_high_bound});
                offset <= -$signed({2'b00, trim_low_bound});
                run_length <= '0;
                best_length <= '0;
                best_low <= '0;
                step <= 4'd1;
              end
              4'd1: begin
                measuring <= 1'b1;
                discard_left <= 5'(DISCARD_WORDS);
                words_left <= (words_per_point == '0) ? 9'd1 : 9'(words_per_point);
                error_sum <= '0;
                step <= 4'd2;
              end
              4'd2:
                if (!measuring) begin
                  step <= 4'd1;
                  if (error_free) begin
                    run_length <= run_length + 8'd1;
                    run_high <= offset;
                    if (run_length == '0) run_low <= offset;
                  end else begin
                    run_length <= '0;
                    if (run_length != '0 && run_better) begin
                      best_length <= run_length;
                      best_low <= run_low;
                    end
                  end
                  if (offset == offset_max)
                    step <= 4'd3;
                  else
                    offset <= offset + 8'sd1;
                end
              4'd3: begin
                // run still open at the top
                if (run_length != '0 && run_better) begin
                  best_length <= run_length;
                  best_low <= run_low;
                end
                step <= 4'd4;
              end
              4'd4:
                if (best_length == '0) begin
                  state <= FAIL;
                  fail <= 1'b1;
                end else if (best_low == offset_min || best_low + $signed(best_length) - 8'sd1 == offset_max) begin
                  // a failing edge lies outside some slicer's trim range, so raise h1 and sweep again
                  if (h1_centre == 5'd31) begin
                    state <= FAIL;
                    fail <= 1'b1;
                  end else begin
                    h1_centre <= (h1_centre > 5'(31 - CENTRE_STEP)) ? 5'd31 : h1_centre + 5'(CENTRE_STEP);
                    step <= 4'd0;
                  end
                end else begin
                  offset_centre <= best_low + $signed(best_length >> 1);
                  low_probe <= best_low - 8'sd1;
                  high_probe <= best_low + $signed(best_length);
                  offset <= best_low + $signed(best_length >> 1);
                  h1 <= h1_pick;
                  early_probe <= clamp_probe($signed({2'b00, delay_centre}) - $signed({2'b00, early_offset}));
                  late_probe <= clamp_probe($signed({2'b00, delay_centre}) + $signed({2'b00, late_offset}));
                  state <= LOCK;
                  step <= '0;
                end
              default: step <= '0;
            endcase

          // lock with time-out
          LOCK:
            case (step)
              4'd0:
                if (!walking) begin
                  measuring <= 1'b1;
                  discard_left <= 5'(DISCARD_WORDS);
                  words_left <= 9'd1;
                  error_sum <= '0;
                  step <= 4'd1;
                end
              4'd1:
                if (!measuring) begin
                  checker_restart <= 1'b1;
                  lock_timer <= '0;
                  step <= 4'd2;
                end
              4'd2:
                if (checker_lock && !checker_restart) begin
                  lock <= 1'b1;
                  done <= 1'b1;
                  state <= TRACK;
                  step <= '0;
                  track_count <= '0;
                end else if (lock_timer == 13'(LOCK_TIMEOUT_CYCLES - 1)) begin
                  state <= FAIL;
                  fail <= 1'b1;
                  timeout <= 1'b1;
                  lock <= 1'b0;
                end else
                  lock_timer <= lock_timer + 13'd1;
              default: step <= '0;
            endcase

          // tracking bursts
          TRACK:
            case (step)
              4'd0:
                if (errors_valid && track_enable) begin
                  if (track_count == 10'(TRACK_PERIOD_WORDS - 1)) begin
                    track_count <= '0;
                    walking <= 1'b1;
                    walk_target <= early_probe;
                    step <= 4'd1;
                  end else
                    track_count <= track_count + 10'd1;
                end
              4'd1, 4'd3, 4'd5, 4'd7, 4'd9, 4'd11, 4'd13:
                if (!walking) begin
                  measuring <= 1'b1;
                  discard_left <= 5'(DISCARD_WORDS);
                  words_left <= 9'(TRACK_WORDS);
                  error_sum <= '0;
                  step <= step + 4'd1;
                end
              4'd2:
                if (!measuring) begin
                  errors_early <= error_sum;
                  walking <= 1'b1;
                  walk_target <= late_probe;
                  step <= 4'd3;
                end
              4'd4:
                if (!measuring) begin
                  errors_late <= error_sum;
                  walking <= 1'b1;
                  walk_target <= delay_centre;
                  h1 <= h1_centre;
                  offset <= low_probe;
                  step <= 4'd5;
                end
              4'd6:
                if (!measuring) begin
                  errors_low <= error_sum;
                  offset <= high_probe;
                  step <= 4'd7;
                end
              4'd8:
                if (!measuring) begin
                  errors_high <= error_sum;
                  offset <= offset_centre;
                  if (h1_track_on) begin
                    h1 <= h1_high_probe;
                    step <= 4'd9;
                  end else
                    step <= 4'd15;
                end
              4'd10:
                if (!measuring) begin
                  errors_h1_high <= error_sum;
                  errors_h1_low <= '0;
                  if (h1_low_probe >= 0)
                    h1 <= 5'(h1_low_probe);
                  else begin
                    force_on <= 1'b1;
                    force_value <= 1'b1;
                    h1 <= h1_probe_mirror;
                  end
                  step <= 4'd11;
                end
              // below code 0 the lower probe is forced hi and then forced lo, each with half the bits at risk
              4'd12:
                if (!measuring) begin
                  errors_h1_low <= error_sum;
                  if (force_on) begin
                    force_value <= 1'b0;
                    step <= 4'd13;
                  end else
                    step <= 4'd15;
                end
              4'd14:
                if (!measuring) begin
                  errors_h1_low <= (errors_h1_low + error_sum >= errors_h1_low) ? errors_h1_low + error_sum : 16'hffff;
                  force_on <= 1'b0;
                  step <= 4'd15;
                end
              4'd15:
                if (!measuring) begin
                  // each delay probe follows its own edge, outward after a clean burst and inward after errors
                  if (errors_early == '0) begin
                    if (early_probe > 7'd1) early_probe <= early_probe - 7'd1;
                  end else if (early_probe + 7'd1 < delay_centre)
                    early_probe <= early_probe + 7'd1;
                  if (errors_late == '0) begin
                    if (late_probe < 7'd126) late_probe <= late_probe + 7'd1;
                  end else if (late_probe > delay_centre + 7'd1)
                    late_probe <= late_probe - 7'd1;
                  // the centre moves one step toward the probes' middle
                  if (probe_sum > {delay_centre, 1'b0} + 8'd1) begin
                    delay_centre <= delay_centre + 7'd1;
                    walk_target <= delay_centre + 7'd1;
                  end else if (probe_sum + 8'd1 < {delay_centre, 1'b0}) begin
                    delay_centre <= delay_centre - 7'd1;
                    walk_target <= delay_centre - 7'd1;
                  end else
                    walk_target <= delay_centre;
                  walking <= 1'b1;
                  // the offset probes and the h1 probes follow their edges in the same way
                  if (errors_low == '0) begin
                    if (low_probe > -8'sd63) low_probe <= low_probe - 8'sd1;
                  end else if (low_probe + 8'sd1 < offset_centre)
                    low_probe <= low_probe + 8'sd1;
                  if (errors_high == '0) begin
                    if (high_probe < 8'sd63) high_probe <= high_probe + 8'sd1;
                  end else if (high_probe > offset_centre + 8'sd1)
                    high_probe <= high_probe - 8'sd1;
                  if (offset_probe_sum > $signed({offset_centre, 1'b0}) + 9'sd1) begin
                    offset_centre <= offset_centre + 8'sd1;
                    offset <= offset_centre + 8'sd1;
                  end else if (offset_probe_sum + 9'sd1 < $signed({offset_centre, 1'b0})) begin
                    offset_centre <= offset_centre - 8'sd1;
                    offset <= offset_centre - 8'sd1;
                  end else
                    offset <= offset_centre;
                  if (h1_track_on) begin
                    if (errors_h1_high == '0) begin
                      if (h1_high_probe != 5'd31) h1_high_probe <= h1_high_probe + 5'd1;
                    end else if ({1'b0, h1_high_probe} > {1'b0, h1_pick} + 6'd1)
                      h1_high_probe <= h1_high_probe - 5'd1;
                    if (errors_h1_low == '0) begin
                      if (h1_low_probe > -8'sd30) h1_low_probe <= h1_low_probe - 8'sd1;
                    end else if (h1_low_probe + 8'sd1 < $signed({3'b000, h1_pick}))
                      h1_low_probe <= h1_low_probe + 8'sd1;
                  end
                  // h1 stays within its range of the trained code
                  if (h1_probes_inside && h1_probe_sum > $signed({3'b000, h1_pick, 1'b0}) + 9'sd1
                      && {1'b0, h1_pick} < {1'b0, h1_trained} + 6'(TRACK_H1_RANGE) && h1_pick != 5'd31) begin
                    h1_pick <= h1_pick + 5'd1;
                    h1 <= h1_pick + 5'd1;
                    if (h1_centre != 5'd31) h1_centre <= h1_centre + 5'd1;
                  end else if (h1_probes_inside && h1_probe_sum + 9'sd1 < $signed({3'b000, h1_pick, 1'b0})
                               && {1'b0, h1_pick} + 6'(TRACK_H1_RANGE) > {1'b0, h1_trained} && h1_pick != '0) begin
                    h1_pick <= h1_pick - 5'd1;
                    h1 <= h1_pick - 5'd1;
                    if (h1_centre != '0) h1_centre <= h1_centre - 5'd1;
                  end else
                    h1 <= h1_pick;
                  state <= LOCK;
                  step <= '0;
                end
              default: step <= '0;
            endcase

          default: state <= IDLE;
        endcase
      end
    end

  // code outputs are registers, and the delay leaves in Gray code
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      delay_gray <= 7'(DELAY_START) ^ (7'(DELAY_START) >> 1);
      delay_code <= 7'(DELAY_START);
      h1_code <= '0;
      ref_code <= 3'(REF_DEFAULT);
      trim_codes <= {4{6'd32}};
      cal <= 1'b0;
      force_en <= 1'b0;
      force_val <= 1'b0;
      common_offset <= '0;
      state_code <= '0;
    end else begin
      state_code <= state;
      common_offset <= offset[6:0];
      if (override_on) begin
        delay_gray <= override_delay ^ (override_delay >> 1);
        delay_code <= override_delay;
        h1_code <= override_h1;
        ref_code <= override_ref;
        trim_codes <= override_trims;
        cal <= override_cal;
        force_en <= override_force_en;
        force_val <= override_force_val;
      end else begin
        delay_gray <= delay ^ (delay >> 1);
        delay_code <= delay;
        h1_code <= h1;
        ref_code <= reference;
        trim_codes <= {trim_sum[3], trim_sum[2], trim_sum[1], trim_sum[0]};
        cal <= cal_on;
        force_en <= force_on;
        force_val <= force_value;
      end
    end

endmodule
