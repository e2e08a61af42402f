// Self-checking test of the loop logic: gears, saturation, slew, modulator, lock and presets
`timescale 1ns / 1ps

module tb_logic;

  localparam real PERIOD_NS = 10.0;
  localparam real KDCO_PS   = 3.75;
  localparam real LSB_PS    = 8.0;

  logic              ref_in = 1'b0;
  logic              rst_n = 1'b0;
  logic [3:0]        up = 4'b0000;
  logic [3:0]        dn = 4'b0001;
  logic              hold_acquisition = 1'b0;
  logic              track = 1'b0;
  logic [2:0]        preset_band = 3'd5;
  logic [14:0]       preset_code = 15'd0;
  logic [4:0]        preset_n = 5'd16;
  logic [3:0]        preset_keeper = 4'd9;
  logic [15:0]       preset_gain = 16'd0;
  logic [2:0]        band;
  logic [8:0]        code;
  logic [2:0]        p;
  logic              n16;
  logic [3:0]        keeper;
  logic              locked;
  logic              tracking;
  logic signed [3:0] d2;
  logic [8:0]        integral_code;
  logic              load_request = 1'b0;
  logic              open_loop = 1'b0;
  logic signed [5:0] code_step = 6'sd0;
  logic              clear_lock = 1'b0;
  logic              hold_off = 1'b0;
  logic [14:0]       integral_word;
  logic [1:0]        magnitude;
  logic              saturated, lead, lost;

  int passed = 0;
  int failed = 0;

  rufous_logic dut (.*);

  // standalone modulator
  logic [14:0] sd_word = '0;
  logic        sd_load = 1'b1;
  logic [8:0]  sd_code;

  rufous_sigma_delta u_sd (
    .clk     (ref_in),
    .load    (sd_load),
    .advance (1'b1),
    .word    (sd_word),
    .code    (sd_code)
  );

  always #(PERIOD_NS / 2) ref_in = ~ref_in;

  // detector: thermometer of the phase error, fb late positive
  task automatic detect(input real error_ps);
    for (int k = 0; k < 4; k++) begin
      up[k] = error_ps > k * LSB_PS;
      dn[k] = k == 0 ? !(error_ps > 0.0) : error_ps < -k * LSB_PS;
    end
  endtask

  function automatic logic [14:0] q96(input real codes);
    return 15'($rtoi(codes * 64.0 + 0.5));
  endfunction

  function automatic real magnitude_of(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic real integral_now();
    return real'(dut.integral) / 32768.0;
  endfunction

  task automatic report(input string name, input bit ok, input string detail);
    if (ok) begin
      passed++;
      $display("PASS %s: %s", name, detail);
    end else begin
      failed++;
      $display("FAIL %s: %s", name, detail);
    end
  endtask

  // reset onto a preset, released just after a rising edge
  task automatic restart(input real preset);
    rst_n = 1'b0;
    hold_acquisition = 1'b0;
    track = 1'b0;
    preset_code = q96(preset);
    repeat (2) @(posedge ref_in);
    #0.1 rst_n = 1'b1;
  endtask

  // one reference cycle with a fixed detector value, returning the code captured at its end
  task automatic cycle_fixed(input real error_ps, output int captured);
    detect(error_ps);
    @(posedge ref_in);
    captured = code;
  endtask

  // closed loop around the logic: the code captured on a rising edge holds for one cycle
  real error_ps;
  real lock_code;

  task automatic loop_cycle(output int captured);
    @(posedge ref_in);
    captured = code;
    #2 detect(error_ps);
    error_ps = error_ps - KDCO_PS * (real'(captured) - lock_code);
  endtask

  // gear shift: no phase step and the integral kept
  task automatic case_gear_shift();
    int captured;
    real before_sum, after_sum, worst, integral_before, integral_after;
    bit before_tracking;
    lock_code = 300.3;
    error_ps  = 50.0;
    restart(300.0);
    hold_acquisition = 1'b1;
    repeat (150) loop_cycle(captured);
    before_tracking = tracking;
    before_sum = 0.0;
    for (int k = 0; k < 64; k++) begin
      loop_cycle(captured);
      before_sum += captured;
    end
    @(negedge ref_in);
    #1 integral_before = integral_now();
    hold_acquisition = 1'b0;
    track = 1'b1;
    @(negedge ref_in);
    #1 integral_after = integral_now();
    worst = 0.0;
    after_sum = 0.0;
    for (int k = 0; k < 64; k++) begin
      loop_cycle(captured);
      after_sum += captured;
      if (magnitude_of(error_ps) > worst) worst = magnitude_of(error_ps);
    end
    report("gear_shift", !before_tracking && tracking && worst <= 2.0 * LSB_PS
           && magnitude_of(integral_after - integral_before) <= 0.01
           && magnitude_of(after_sum - before_sum) / 64.0 <= 0.1,
           $sformatf("gear %0d -> %0d, worst error %.2f ps after the shift, integral %.4f -> %.4f, mean code %.3f -> %.3f",
                     before_tracking, tracking, worst, integral_before, integral_after, before_sum / 64.0, after_sum / 64.0));
  endtask

  // automatic shift TRACK_AFTER cycles after lock
  task automatic case_gear_auto();
    int captured, lock_at, track_at;
    lock_code = 287.7;
    error_ps  = -45.0;
    restart(287.5);
    lock_at = -1;
    track_at = -1;
    for (int k = 0; k < 200; k++) begin
      loop_cycle(captured);
      if (locked && lock_at < 0) lock_at = k;
      if (tracking && track_at < 0) track_at = k;
    end
    report("gear_auto", lock_at > 0 && track_at - lock_at == dut.TRACK_AFTER,
           $sformatf("locked at cycle %0d, tracking at cycle %0d (TRACK_AFTER %0d)", lock_at, track_at,
                     dut.TRACK_AFTER));
  endtask

  // saturation at the top: d held at +2.5 and at +3.5 from near 511
  task automatic case_saturate_top();
    int captured, previous, low;
    bit monotonic = 1'b1;
    restart(509.0);
    previous = 509 * 64;
    low = 511;
    for (int k = 0; k < 1200; k++) begin
      cycle_fixed(k < 600 ? 20.0 : 40.0, captured);
      if (k > 2 && int'(dut.word) < previous) monotonic = 1'b0;
      if (k > 2 && captured < low) low = captured;
      previous = int'(dut.word);
    end
    report("saturate_top", monotonic && captured == 511 && integral_code == 511 && low >= 509,
           $sformatf("final code %0d, integral %0d, lowest code %0d, filter word monotonic %0d",
                     captured, integral_code, low, monotonic));
  endtask

  // saturation at the bottom
  task automatic case_saturate_bottom();
    int captured, previous, high;
    bit monotonic = 1'b1;
    restart(2.0);
    previous = 2 * 64;
    high = 0;
    for (int k = 0; k < 1200; k++) begin
      cycle_fixed(k < 600 ? -20.0 : -40.0, captured);
      if (k > 2 && int'(dut.word) > previous) monotonic = 1'b0;
      if (k > 2 && captured > high) high = captured;
      previous = int'(dut.word);
    end
    report("saturate_bottom", monotonic && captured == 0 && integral_code == 0 && high <= 2,
           $sformatf("final code %0d, integral %0d, highest code %0d, filter word monotonic %0d",
                     captured, integral_code, high, monotonic));
  endtask

  // fixed slew of four codes while saturated, integral integrating the saturated value
  task automatic case_slew(input real error_ps_in, input int direction);
    int captured, step, expected_integral, expected_word;
    // dut.integral is the value that the next falling edge stores, one sample ahead of the flop
    bit steady = 1'b1;
    step = dut.u_filter.ki_acquisition * 7 * dut.u_filter.SATURATED_GAIN;
    restart(200.0);
    cycle_fixed(error_ps_in, captured);
    for (int k = 1; k <= 20; k++) begin
      cycle_fixed(error_ps_in, captured);
      expected_integral = 200 * 32768 + direction * (k + 1) * step;
      expected_word = (expected_integral + direction * 4 * 32768 + 256) >>> 9;
      if (int'(dut.integral) != expected_integral || int'(dut.word) != expected_word
          || captured < expected_word / 64 || captured > expected_word / 64 + 1)
        steady = 1'b0;
    end
    report(error_ps_in > 0 ? "slew_up" : "slew_down", steady,
           $sformatf("code %0d, integral %.4f after 21 saturated samples (%.4f a cycle from 200, slew %0d codes)",
                     captured, integral_now(), real'(step) / 32768.0, 4 * direction));
  endtask

  // the integral moves at most four codes in one saturated run of one sign
  task automatic case_saturated_run();
    int captured;
    real first_run, second_run, third_run, early;
    restart(200.0);
    for (int k = 0; k < 200; k++) begin
      cycle_fixed(40.0, captured);
      if (k == 30) early = integral_now();
    end
    first_run = integral_now();
    cycle_fixed(12.0, captured);
    second_run = integral_now();
    for (int k = 0; k < 200; k++) cycle_fixed(40.0, captured);
    second_run = integral_now() - second_run;
    third_run = integral_now();
    for (int k = 0; k < 200; k++) cycle_fixed(-40.0, captured);
    third_run = integral_now() - third_run;
    report("saturated_run_limit", first_run == 204.0 && early < 204.0 && second_run == 4.0
           && third_run == -4.0 && captured == int'(integral_now()) - 4,
           $sformatf("integral 200 -> %.4f (at cycle 31 %.4f), next run +%.4f, run of the other sign %.4f, code %0d",
                     first_run, early, second_run, third_run, captured));
  endtask

  // saturated at the top from 509: the integral stops at 511, not at its run limit of 513
  task automatic case_saturated_clamp();
    int captured;
    bit ok = 1'b1;
    restart(509.0);
    for (int k = 0; k < 200; k++) begin
      cycle_fixed(40.0, captured);
      if (k > 1 && captured != 511) ok = 1'b0;
    end
    report("saturated_clamp_top", ok && dut.integral == 24'hffffff,
           $sformatf("code %0d, integral %.5f", captured, integral_now()));
    restart(2.0);
    ok = 1'b1;
    for (int k = 0; k < 200; k++) begin
      cycle_fixed(-40.0, captured);
      if (k > 1 && captured != 0) ok = 1'b0;
    end
    report("saturated_clamp_bottom", ok && dut.integral == 0,
           $sformatf("code %0d, integral %.5f", captured, integral_now()));
  endtask

  // modulator average over 64 cycles equals the word
  task automatic case_modulator();
    int sum;
    bit ok = 1'b1;
    string detail = "";
    int fractions[5] = '{0, 1, 23, 32, 63};
    foreach (fractions[i]) begin
      @(posedge ref_in);
      sd_load = 1'b1;
      sd_word = {9'd300, 6'(fractions[i])};
      @(negedge ref_in);
      #1 sd_load = 1'b0;
      sum = 0;
      for (int k = 0; k < 64; k++) begin
        @(posedge ref_in);
        sum += sd_code;
      end
      if (sum != 64 * 300 + fractions[i]) ok = 1'b0;
      detail = {detail, $sformatf(" %0d/64:%0d", fractions[i], sum - 64 * 300)};
    end
    sd_word = {9'd511, 6'd40};
    for (int k = 0; k < 64; k++) begin
      @(posedge ref_in);
      if (sd_code != 511) ok = 1'b0;
    end
    report("modulator_average", ok, {"sum over 64 cycles minus 64 x 300 for each fraction:", detail,
                                     ", 511 + 40/64 stays at 511"});
  endtask

  // cycle at which lock is first seen over a repeated pattern of detector errors, -1 for none
  task automatic lock_over(input real pattern[$], input int cycles, output int first_lock);
    int captured;
    restart(250.0);
    first_lock = -1;
    for (int k = 0; k < cycles; k++) begin
      cycle_fixed(pattern[k % pattern.size()], captured);
      if (locked && first_lock < 0) first_lock = k;
    end
  endtask

  // lock criterion over a 32-sample window, each limit met exactly and missed by one; loss after
  // 64 saturated samples of one sign
  task automatic case_lock();
    int captured, quiet, at_limits, saturated_over, balanced, imbalanced, small_mean, large_mean, first_loss;
    real pattern[$];
    // the flag seen at the end of cycle k holds the samples of cycles 0 to k - 1
    lock_over('{3.0, -3.0}, 40, quiet);
    // 16 saturated samples of both signs, 8 each, and 16 quiet ones
    pattern = '{40.0, -40.0, 3.0, -3.0};
    lock_over(pattern, 96, at_limits);
    pattern = '{40.0, -40.0, 3.0, -3.0, 40.0, -40.0, 3.0, -3.0, 40.0, -40.0, 3.0, -3.0, 40.0, -40.0, 3.0, -3.0,
                40.0, -40.0, 3.0, -3.0, 40.0, -40.0, 3.0, -3.0, 40.0, -40.0, 3.0, -3.0, 40.0, -40.0, 40.0, -3.0};
    lock_over(pattern, 96, saturated_over);
    // saturated samples of one sign: 8 are accepted, 9 are not, with the rest quiet
    pattern = '{40.0, 40.0, 40.0, 40.0, 40.0, 40.0, 40.0, 40.0, -3.0, -3.0, -3.0, -3.0, -3.0, -3.0, -3.0, -3.0,
                -3.0, -3.0, -3.0, -3.0, -3.0, -3.0, -3.0, -3.0, -3.0, -3.0, -3.0, -3.0, -3.0, -3.0, -3.0, -3.0};
    lock_over(pattern, 96, balanced);
    pattern[8] = 40.0;
    lock_over(pattern, 96, imbalanced);
    // a steady error: level 1 (+1.5 LSB, a sum of 96) is accepted, level 2 (+2.5 LSB, 160) is not
    lock_over('{12.0}, 96, small_mean);
    lock_over('{20.0}, 96, large_mean);
    lock_over('{3.0, -3.0}, 40, quiet);
    first_loss = -1;
    for (int k = 0; k < 80; k++) begin
      cycle_fixed(60.0, captured);
      if (!locked && first_loss < 0) first_loss = k;
    end
    report("lock_detect", quiet == 32 && at_limits == 32 && saturated_over < 0 && balanced == 32
           && imbalanced < 0 && small_mean == 32 && large_mean < 0 && first_loss == 64,
           $sformatf("locked after %0d quiet samples, at the limits after %0d, with 17 saturated %0d, with 8 of one sign %0d, with 9 %0d, at +1.5 LSB %0d, at +2.5 LSB %0d; lost after %0d saturated samples",
                     quiet, at_limits, saturated_over, balanced, imbalanced, small_mean, large_mean, first_loss));
  endtask

  // gain words from the loaded slope: g x LSB / (slope x T_ref) in 2^-14 code per LSB
  function automatic real expected_word(input int gain, input int slope);
    return real'(gain) / 65536.0 * LSB_PS / (real'(slope) / 16777216.0 * PERIOD_NS * 1000.0) * 16384.0;
  endfunction

  function automatic bit near(input int word, input real expected);
    return magnitude_of(real'(word) - expected) <= 1.0;
  endfunction

  task automatic load_slope(input int slope);
    @(posedge ref_in);
    #1 preset_gain = 16'(slope);
    load_request = 1'b1;
    @(negedge ref_in);
    #1 load_request = 1'b0;
  endtask

  task automatic case_gain_normalised();
    int nominal, steep_p, steep_i, shallow_p, shallow_i, last_p, none_p, reset_p;
    bit ok;
    nominal = dut.SLOPE_NOMINAL;
    restart(250.0);
    open_loop = 1'b1;
    repeat (2) @(posedge ref_in);
    reset_p = dut.u_filter.kp_acquisition;
    load_slope(2 * nominal);
    repeat (40) @(posedge ref_in);
    steep_p = dut.u_filter.kp_acquisition;
    steep_i = dut.u_filter.ki_tracking;
    load_slope(nominal / 2);
    repeat (40) @(posedge ref_in);
    shallow_p = dut.u_filter.kp_acquisition;
    shallow_i = dut.u_filter.ki_tracking;
    // a second load during the division: the later slope wins
    load_slope(2 * nominal);
    load_slope(nominal / 2);
    repeat (40) @(posedge ref_in);
    last_p = dut.u_filter.kp_acquisition;
    load_slope(0);
    repeat (40) @(posedge ref_in);
    none_p = dut.u_filter.kp_acquisition;
    open_loop = 1'b0;
    ok = near(reset_p, expected_word(dut.GAIN_P_ACQ, nominal))
         && near(steep_p, expected_word(dut.GAIN_P_ACQ, 2 * nominal))
         && near(steep_i, expected_word(dut.GAIN_I_TRK, 2 * nominal))
         && near(shallow_p, expected_word(dut.GAIN_P_ACQ, nominal / 2))
         && near(shallow_i, expected_word(dut.GAIN_I_TRK, nominal / 2))
         && near(last_p, expected_word(dut.GAIN_P_ACQ, nominal / 2))
         && near(none_p, expected_word(dut.GAIN_P_ACQ, nominal));
    report("gain_normalised", ok,
           $sformatf("KP acquisition %0d after reset, %0d at twice the nominal slope, %0d at half, %0d after two loads, %0d with no slope (expected %.1f, %.1f, %.1f); KI tracking %0d and %0d (expected %.1f, %.1f)",
                     reset_p, steep_p, shallow_p, last_p, none_p, expected_word(dut.GAIN_P_ACQ, nominal),
                     expected_word(dut.GAIN_P_ACQ, 2 * nominal), expected_word(dut.GAIN_P_ACQ, nominal / 2),
                     steep_i, shallow_i, expected_word(dut.GAIN_I_TRK, 2 * nominal),
                     expected_word(dut.GAIN_I_TRK, nominal / 2)));
    preset_gain = 16'd0;
  endtask

  // presets while in reset, and the divider program for every N
  task automatic case_presets();
    bit ok = 1'b1;
    int n;
    rst_n = 1'b0;
    preset_code = q96(123.5);
    for (n = 8; n <= 16; n++) begin
      preset_n = 5'(n);
      #1;
      if (n16 ? (n != 16 || p != 0) : (8 + 4 * p[2] + 2 * p[1] + p[0] != n)) ok = 1'b0;
    end
    if (band != preset_band || code != 123 || keeper != preset_keeper || locked || tracking) ok = 1'b0;
    report("presets", ok, $sformatf("band %0d code %0d keeper %0d, N = 8 to 16 decoded", band, code, keeper));
    preset_n = 5'd16;
  endtask

  initial begin
    case_presets();
    case_modulator();
    case_slew(40.0, 1);
    case_slew(-40.0, -1);
    case_saturated_run();
    case_saturated_clamp();
    case_saturate_top();
    case_saturate_bottom();
    case_lock();
    case_gear_shift();
    case_gear_auto();
    case_gain_normalised();
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "logic test failed");
    $finish;
  end

endmodule
