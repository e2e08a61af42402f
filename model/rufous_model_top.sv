// Closed loop of the real logic around the block models, driven by a scenario file
`timescale 1ns / 1fs

module rufous_model_top;
  import rufous_model_pkg::*;

  localparam real REF_PERIOD_NS = 10.0;

  // reference, reset and register port
  logic        ref_in = 1'b0;
  logic        rst_n  = 1'b0;
  logic [4:0]  reg_addr  = '0;
  logic [15:0] reg_wdata = '0;
  logic        reg_write = 1'b0;
  logic [15:0] reg_rdata;

  // loop nets
  logic [3:0] up, dn;
  logic [2:0] band;
  logic [8:0] code;
  logic [2:0] p;
  logic       n16;
  logic [3:0] keeper;
  logic       locked, divider_restart;
  logic [5:0] dcc_code;
  logic       dco, out_clk, fb;
  real        interval_ps;

  rufous_tick_logic u_logic (
    .ref_in, .rst_n, .up, .dn,
    .count_clk (out_clk),
    .reg_addr, .reg_wdata, .reg_write, .reg_rdata,
    .band, .code, .p, .n16, .keeper, .divider_restart, .dcc_code, .locked
  );

  // DAC register bank and the divider's programme register
  // The analog top captures band and code, and the divider's programme bits with its restart, on the
  // rising edge of ref_in, half a cycle after the logic changes them, so the models read them
  // through the same registers.
  logic [2:0] dco_band = '0;
  logic [8:0] dco_code = '0;
  logic [2:0] divider_p = '0;
  logic       divider_n16 = 1'b1, divider_restart_q = 1'b0;

  // A scenario's start command puts its own band and integer code into the bank for one capture.
  bit          start_pending = 1'b0;
  logic [2:0]  start_band = '0;
  logic [14:0] start_code = '0;

  always @(posedge ref_in) begin
    dco_band          <= start_pending ? start_band : band;
    dco_code          <= start_pending ? start_code[14:6] : code;
    divider_p         <= p;
    divider_n16       <= n16;
    divider_restart_q <= divider_restart;
  end

  rufous_dco_model     u_dco     (.band(dco_band), .code(dco_code), .dco);
  rufous_divider_model u_divider (.dco, .p(divider_p), .n16(divider_n16), .restart(divider_restart_q), .out_clk, .fb);
  rufous_pd_model      u_pd      (.ref_clk(ref_in), .fb, .keeper, .up, .dn, .interval_ps);

  // reference: white edge jitter (a flat phase noise floor) and a sinusoidal phase modulation
  int  seed = 1;
  real pm_amplitude_ns = 0.0, pm_mhz = 0.0;
  real clean_edge = 0.0, next_edge = 10.0;
  longint cycle = 0;
  bit  ref_running = 1'b1;

  initial begin
    forever begin
      #(next_edge - $realtime);
      // a stopped reference resumes on the 10 ns grid
      if (!ref_running) begin
        wait (ref_running);
        clean_edge = REF_PERIOD_NS * $ceil($realtime / REF_PERIOD_NS) - REF_PERIOD_NS;
        next_edge  = clean_edge + REF_PERIOD_NS;
        #(next_edge - $realtime);
      end
      ref_in = 1'b1;
      cycle++;
      clean_edge += REF_PERIOD_NS;
      next_edge = clean_edge + REF_PERIOD_NS + ref_jitter * normal(seed)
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
      "integral":       return real'(u_logic.integral_word) / 64.0;
      "keeper":         return real'(keeper);
      "gear":           return real'(u_logic.tracking);
      "state":          return real'(u_logic.state);
      "loop_locked":    return real'(u_logic.loop_locked);
      "cal_failed":     return real'(u_logic.cal_failed);
      "refused":        return real'(u_logic.u_registers.refused);
      "target":         return real'(u_logic.target);
      "table_valid":    return real'(u_logic.table_valid);
      "loss_seen":      return real'(u_logic.loss_seen);
      "no_lock_code":   return real'(u_logic.no_lock_code);
      "reference_lost_seen": return real'(u_logic.reference_lost_seen);
      "move_seen":      return real'(u_logic.move_seen);
      "loaded_code":    return real'(u_logic.u_sequencer.loaded_code) / 64.0;
      "abs_entry_error": return (u_logic.integral_word > u_logic.u_sequencer.loaded_code
                                 ? real'(u_logic.integral_word - u_logic.u_sequencer.loaded_code)
                                 : real'(u_logic.u_sequencer.loaded_code - u_logic.integral_word)) / 64.0;
      "fallbacks":      return real'(fallbacks);
      "locked_in_cal":  return real'(locked_in_cal);
      "internal_lock_in_cal": return real'(internal_lock_in_cal);
      "losses":         return real'(losses);
      "first_lock_us":  return first_lock < 0.0 ? 1.0e9 : first_lock / 1000.0;
      "settle_us":      return (last_large_error - last_write) / 1000.0;
      "lock_us":        return lock_after_write < 0.0 ? 1.0e9 : (lock_after_write - last_write) / 1000.0;
      "code_jumps":     return real'(code_jumps);
      "lock_errors":    return real'(lock_errors);
      "range_end_in_lock": return real'(range_end_in_lock);
      "lowest_code":    return real'(lowest_code);
      "highest_code":   return real'(highest_code);
      "read":           return real'(read_value);
      "n":              return real'(u_divider.modulus);
      "phase_error_ps": return interval_ps;
      "abs_phase_error_ps": return interval_ps < 0.0 ? -interval_ps : interval_ps;
      "saturated":      return real'(u_logic.saturated);
      "drift_pct":      return u_dco.drift * 100.0;
      "out_mhz":        return u_dco.frequency_mhz / 2.0;
      "move_period_ratio": return move_period_ratio;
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
                real'(u_logic.u_loop.word[5:0]) / 64.0, locked, u_logic.tracking, u_logic.state, u_logic.saturated);

  // shortest output period from the start of each band move to the locked state again, over the
  // target's period; 0 until a move has been seen
  real move_period_ratio = 0.0, last_out_edge = -1.0;
  bit  in_move = 1'b0;

  always @(negedge ref_in) begin
    if (u_logic.state == 4'd14 && !in_move) begin
      in_move = 1'b1;
      if (move_period_ratio == 0.0) move_period_ratio = 1.0e9;
    end else if (u_logic.state == 4'd11 || u_logic.state == 4'd12)
      in_move = 1'b0;
  end

  always @(posedge out_clk) begin
    if (in_move && last_out_edge >= 0.0
        && ($realtime - last_out_edge) * real'(u_divider.modulus) / REF_PERIOD_NS < move_period_ratio)
      move_period_ratio = ($realtime - last_out_edge) * real'(u_divider.modulus) / REF_PERIOD_NS;
    last_out_edge = $realtime;
  end

  // lock and code assertions, counted so that a scenario can expect none
  int saturated_in_lock = 0, lock_errors = 0, code_jumps = 0, fallbacks = 0, losses = 0;
  int locked_in_cal = 0, internal_lock_in_cal = 0, range_end_in_lock = 0;
  int lowest_code = 511, highest_code = 0;
  logic [8:0] last_code = '0;
  logic [3:0] last_state = '0;
  logic       last_load = 1'b0, last_lead = 1'b0;
  logic [15:0] read_value = '0;

  // settling after the last register write: the last cycle with more than 20 ps, and the first lock
  real last_write = 0.0, last_large_error = 0.0, lock_after_write = -1.0;
  bit  unlocked_since_write = 1'b0;
  real first_lock = -1.0;

  always @(negedge ref_in) begin
    if (interval_ps > 20.0 || interval_ps < -20.0) last_large_error = $realtime;
    if (locked && first_lock < 0.0) first_lock = $realtime;
    if (!locked) unlocked_since_write = 1'b1;
    if (locked && unlocked_since_write && lock_after_write < 0.0) lock_after_write = $realtime;
  end

  always @(negedge ref_in) begin
    saturated_in_lock = locked && u_logic.saturated && (saturated_in_lock == 0 || u_logic.lead == last_lead)
                        ? saturated_in_lock + 1 : (locked && u_logic.saturated ? 1 : 0);
    last_lead = u_logic.lead;
    if (saturated_in_lock > 64) begin
      lock_errors++;
      $display("model: locked high over %0d saturated cycles of one sign at %.3f us", saturated_in_lock,
               $realtime / 1000.0);
    end
    if (locked && (code == 9'd0 || code == 9'd511)) begin
      if (range_end_in_lock == 0)
        $display("model: locked at code %0d, the end of the code range, at %.3f us", code, $realtime / 1000.0);
      range_end_in_lock++;
    end
    // a wrapping sum would jump by hundreds of codes while the loop is closed
    if (!u_logic.open_loop && u_logic.state == last_state && !u_logic.load_request && !last_load
        && (int'(code) > int'(last_code) + 64 || int'(last_code) > int'(code) + 64)) begin
      code_jumps++;
      $display("model: code jumped from %0d to %0d at %.3f us", last_code, code, $realtime / 1000.0);
    end
    if ((last_state == 4'd8 || last_state == 4'd9 || last_state == 4'd10) && u_logic.state == 4'd2) fallbacks++;
    if (last_state == 4'd11 && u_logic.state == 4'd2) losses++;
    if (locked && (u_logic.state == 4'd9 || u_logic.state == 4'd10)) locked_in_cal++;
    if (u_logic.loop_locked && u_logic.state == 4'd9) internal_lock_in_cal++;
    if (!u_logic.open_loop && rst_n) begin
      if (int'(code) < lowest_code) lowest_code = int'(code);
      if (int'(code) > highest_code) highest_code = int'(code);
    end
    last_code  = code;
    last_state = u_logic.state;
    last_load  = u_logic.load_request;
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
    int    fd, line_number, fields, first, second;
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
        "drift": begin
          if ($sscanf(line, "%f %s %f", at_us, command, value) != 3)
            $fatal(1, "scenario: %s line %0d: drift PERCENT", file, line_number);
          u_dco.drift = value / 100.0;
        end
        "drift_ramp": begin
          if ($sscanf(line, "%f %s %f %f", at_us, command, value, extra_value) != 4 || extra_value <= 0.0)
            $fatal(1, "scenario: %s line %0d: drift_ramp PERCENT US", file, line_number);
          ramp_from  = u_dco.drift;
          ramp_to    = value / 100.0;
          ramp_start = $realtime;
          ramp_ns    = extra_value * 1000.0;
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
        "write": begin
          if ($sscanf(line, "%f %s %d %d", at_us, command, first, second) != 4)
            $fatal(1, "scenario: %s line %0d: write ADDR VALUE", file, line_number);
          @(posedge ref_in);
          #1 reg_addr = 5'(first);
          reg_wdata = 16'(second);
          reg_write = 1'b1;
          @(posedge ref_in);
          #1 reg_write = 1'b0;
          last_write       = $realtime;
          last_large_error = $realtime;
          lock_after_write = -1.0;
          unlocked_since_write = 1'b0;
        end
        "print": begin
          if ($sscanf(line, "%f %s %s", at_us, command, signal) != 3)
            $fatal(1, "scenario: %s line %0d: print SIGNAL", file, line_number);
          $display("value %s = %g", signal, signal_value(signal));
        end
        "read": begin
          if ($sscanf(line, "%f %s %d", at_us, command, first) != 3)
            $fatal(1, "scenario: %s line %0d: read ADDR", file, line_number);
          reg_addr = 5'(first);
          #1 read_value = reg_rdata;
          $display("read %.3f us: register %0d = 0x%04x", $realtime / 1000.0, first, read_value);
        end
        // Loop state of the transistor run at its first compare, as the cosim logic leaves reset: the
        // bank captures the preset's integer code at the next rising edge, and after the falling
        // edge that samples that compare the filter and modulator restart from the preset.
        "start": begin
          if ($sscanf(line, "%f %s %d %d", at_us, command, first, second) != 4 || first < 0 || first > 7
              || second < 0 || second > 32767)
            $fatal(1, "scenario: %s line %0d: start BAND CODE64", file, line_number);
          start_band    = 3'(first);
          start_code    = 15'(second);
          start_pending = 1'b1;
          @(posedge ref_in);
          #0.1 start_pending = 1'b0;
          @(negedge ref_in);
          #0.1;
          u_logic.u_loop.band_q                   = start_band;
          u_logic.u_loop.u_filter.integral_q      = {start_code, 9'b0};
          u_logic.u_loop.u_filter.run_q           = 1'b0;
          u_logic.u_loop.u_sigma_delta.residue    = '0;
        end
        // every reference edge after the next one comes PS late
        "ref_step": begin
          if ($sscanf(line, "%f %s %f", at_us, command, value) != 3)
            $fatal(1, "scenario: %s line %0d: ref_step PS", file, line_number);
          @(posedge ref_in);
          #0.1;
          clean_edge += value / 1000.0;
          next_edge  += value / 1000.0;
        end
        "ref_stop":   ref_running = 1'b0;
        "ref_resume": ref_running = 1'b1;
        "lowest_reset": begin
          lowest_code  = 511;
          highest_code = 0;
        end
        "band_drift": begin
          if ($sscanf(line, "%f %s %d %f", at_us, command, first, value) != 4 || first < 0 || first > 7)
            $fatal(1, "scenario: %s line %0d: band_drift BAND PERCENT", file, line_number);
          u_dco.band_drift[first] = value / 100.0;
        end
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

  // linear drift ramp, updated every reference cycle
  real ramp_from = 0.0, ramp_to = 0.0, ramp_start = 0.0, ramp_ns = 0.0;

  always @(posedge ref_in)
    if (ramp_ns > 0.0) begin
      if ($realtime >= ramp_start + ramp_ns) begin
        u_dco.drift = ramp_to;
        ramp_ns     = 0.0;
      end else
        u_dco.drift = ramp_from + (ramp_to - ramp_from) * ($realtime - ramp_start) / ramp_ns;
    end

  // first feedback edge after a divider restart, relative to the next reference edge
  real first_edge_ps  = 0.0;
  bit  first_edge_set = 1'b0;

  always @(posedge divider_restart_q)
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
