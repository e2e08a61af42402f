// Closed loop of the real logic around the block models, driven by a scenario file
`timescale 1ns / 1fs

module rufous_model_top;
  import rufous_model_pkg::*;

  localparam real REF_PERIOD_NS = 10.0;

  // reference and control
  logic       ref_in = 1'b0;
  logic       rst_n  = 1'b0;
  logic [2:0] preset_band   = 3'd5;
  logic [14:0] preset_code  = 15'(256 * 64);
  logic [4:0] preset_n      = 5'd16;
  logic [3:0] preset_keeper = 4'd6;
  logic       hold_acquisition = 1'b0;
  logic       track = 1'b0;

  // loop nets
  logic [3:0] up, dn;
  logic [2:0] band;
  logic [8:0] code;
  logic [2:0] p;
  logic       n16;
  logic [3:0] keeper;
  logic       locked, tracking;
  logic signed [3:0] d2;
  logic [8:0] integral_code;
  logic       dco, out_clk, fb;
  logic       divider_restart = 1'b0;
  real        interval_ps;

  rufous_logic u_logic (
    .ref_in, .rst_n, .up, .dn, .hold_acquisition, .track,
    .preset_band, .preset_code, .preset_n, .preset_keeper,
    .band, .code, .p, .n16, .keeper, .locked, .tracking, .d2, .integral_code
  );

  rufous_dco_model     u_dco     (.band, .code, .dco);
  rufous_divider_model u_divider (.dco, .p, .n16, .restart(divider_restart), .out_clk, .fb);
  rufous_pd_model      u_pd      (.ref_clk(ref_in), .fb, .keeper, .up, .dn, .interval_ps);

  // reference: white period jitter and a sinusoidal phase modulation
  int  seed = 1;
  real pm_amplitude_ns = 0.0, pm_mhz = 0.0;
  real clean_edge = 0.0, jitter_sum = 0.0, next_edge = 10.0;
  longint cycle = 0;

  initial begin
    forever begin
      #(next_edge - $realtime) ref_in = 1'b1;
      cycle++;
      clean_edge += REF_PERIOD_NS;
      jitter_sum += ref_jitter * normal(seed);
      next_edge = clean_edge + REF_PERIOD_NS + jitter_sum
                  + pm_amplitude_ns * $sin(2.0 * 3.14159265358979 * pm_mhz * 1.0e-3 * (clean_edge + REF_PERIOD_NS));
      #(REF_PERIOD_NS / 2.0) ref_in = 1'b0;
    end
  end

  // signals that a scenario can read
  function automatic real signal_value(string name);
    case (name)
      "locked":         return real'(locked);
      "band":           return real'(band);
      "code":           return real'(code);
      "integral":       return real'(u_logic.integral) / 32768.0;
      "keeper":         return real'(keeper);
      "gear":           return real'(tracking);
      "state":          return 0.0;
      "n":              return real'(u_divider.modulus);
      "phase_error_ps": return interval_ps;
      "abs_phase_error_ps": return interval_ps < 0.0 ? -interval_ps : interval_ps;
      "saturated":      return real'(u_logic.saturated);
      "out_mhz":        return u_dco.frequency_mhz / 2.0;
      default: begin
        $fatal(1, "scenario: unknown signal %s", name);
        return 0.0;
      end
    endcase
  endfunction

  // trace, one line a reference cycle, written after the detector sample
  int trace_fd = 0;

  always @(negedge ref_in)
    if (trace_fd != 0)
      $fdisplay(trace_fd, "%0d,%.4f,%.3f,%0d,%0d,%.6f,%0d,%0d,%0d,%0d", cycle, $realtime, interval_ps, band, code,
                real'(u_logic.word[5:0]) / 64.0, locked, tracking, 0, u_logic.saturated);

  // lock assertions
  int saturated_in_lock = 0;

  always @(negedge ref_in) begin
    saturated_in_lock = locked && u_logic.saturated ? saturated_in_lock + 1 : 0;
    assert (saturated_in_lock <= 64) else $error("model: locked high over %0d saturated cycles", saturated_in_lock);
    assert (!(locked && (code == 9'd0 || code == 9'd511)))
      else $error("model: locked at code %0d, the end of the code range", code);
  end

  // scenario
  int    failures = 0, expects = 0;
  string params_file, case_file, trace_file;

  task automatic compare(string signal, string op, real value, string line);
    real seen;
    bit  ok;
    seen = signal_value(signal);
    case (op)
      "==": ok = seen == value;
      "!=": ok = seen != value;
      "<":  ok = seen < value;
      "<=": ok = seen <= value;
      ">":  ok = seen > value;
      ">=": ok = seen >= value;
      default: $fatal(1, "scenario: unknown comparison %s in: %s", op, line);
    endcase
    expects++;
    if (!ok) failures++;
    $display("%s %.3f us: %s %s %g (seen %g)", ok ? "expect" : "EXPECT FAILED", $realtime / 1000.0,
             signal, op, value, seen);
  endtask

  task automatic run_case(string file);
    int    fd, line_number, fields, first, second, third, fourth;
    string line, command, signal, op;
    real   at_us, value, extra_value;

    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "scenario: cannot open %s", file);
    line_number = 0;
    while ($fgets(line, fd) != 0) begin
      line_number++;
      for (int k = 0; k < line.len(); k++)
        if (line[k] == "#") begin
          line = line.substr(0, k - 1);
          break;
        end
      command = "";
      fields = $sscanf(line, "%f %s", at_us, command);
      if (command == "") continue;
      if (fields != 2) $fatal(1, "scenario: %s line %0d is not TIME_US COMMAND ARGS: %s", file, line_number, line);
      if (at_us * 1000.0 < $realtime)
        $fatal(1, "scenario: %s line %0d goes back in time", file, line_number);
      #(at_us * 1000.0 - $realtime);

      case (command)
        "reset": rst_n = 1'b0;
        "release": begin
          @(posedge ref_in);
          #0.1 rst_n = 1'b1;
        end
        "preset": begin
          if ($sscanf(line, "%f %s %d %f %d %d", at_us, command, first, value, third, fourth) != 6)
            $fatal(1, "scenario: %s line %0d: preset BAND CODE N KEEPER", file, line_number);
          preset_band   = 3'(first);
          preset_code   = 15'($rtoi(value * 64.0 + 0.5));
          preset_n      = 5'(third);
          preset_keeper = 4'(fourth);
        end
        "gear": begin
          if ($sscanf(line, "%f %s %s", at_us, command, signal) != 3)
            $fatal(1, "scenario: %s line %0d: gear auto, acquisition or tracking", file, line_number);
          hold_acquisition = signal == "acquisition";
          track            = signal == "tracking";
        end
        "drift": begin
          if ($sscanf(line, "%f %s %f", at_us, command, value) != 3)
            $fatal(1, "scenario: %s line %0d: drift PERCENT", file, line_number);
          u_dco.drift = value / 100.0;
        end
        "ref_pm": begin
          if ($sscanf(line, "%f %s %f %f", at_us, command, value, extra_value) != 4)
            $fatal(1, "scenario: %s line %0d: ref_pm PS MHZ", file, line_number);
          pm_amplitude_ns = value / 1000.0;
          pm_mhz          = extra_value;
        end
        "first_edge": begin
          if ($sscanf(line, "%f %s %f", at_us, command, value) != 3)
            $fatal(1, "scenario: %s line %0d: first_edge PS", file, line_number);
          first_edge_ps = value;
          first_edge_set = 1'b1;
        end
        "write": $fatal(1, "scenario: %s line %0d: this logic has no register port yet", file, line_number);
        "expect": begin
          if ($sscanf(line, "%f %s %s %s %f", at_us, command, signal, op, value) != 5)
            $fatal(1, "scenario: %s line %0d: expect SIGNAL OP VALUE", file, line_number);
          compare(signal, op, value, line);
        end
        "end": begin
          $fclose(fd);
          return;
        end
        default: $fatal(1, "scenario: %s line %0d: unknown command %s", file, line_number, command);
      endcase
    end
    $fatal(1, "scenario: %s has no end", file);
  endtask

  // first feedback edge after a divider restart, relative to the next reference edge
  real first_edge_ps  = 0.0;
  bit  first_edge_set = 1'b0;

  always @(posedge divider_restart)
    u_divider.first_edge_at = first_edge_set ? next_edge + first_edge_ps / 1000.0 : -1.0;

  initial begin
    if (!$value$plusargs("params=%s", params_file)) $fatal(1, "model: +params=FILE is required");
    if (!$value$plusargs("case=%s", case_file)) $fatal(1, "model: +case=FILE is required");
    if ($value$plusargs("seed=%d", seed)) ;
    u_dco.seed = seed * 7 + 3;
    load(params_file);
    if ($value$plusargs("trace=%s", trace_file)) begin
      trace_fd = $fopen(trace_file, "w");
      if (trace_fd == 0) $fatal(1, "model: cannot write %s", trace_file);
      $fdisplay(trace_fd, "cycle,time_ns,phase_error_ps,band,code,code_fraction,locked,gear,state,saturated");
    end
    run_case(case_file);
    if (trace_fd != 0) $fclose(trace_fd);
    $display("expects = %0d, failed = %0d", expects, failures);
    if (failures != 0) $fatal(1, "model: %0d expects failed", failures);
    $finish;
  end

endmodule
