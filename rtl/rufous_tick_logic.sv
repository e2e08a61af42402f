// Logic of rufous-tick: the loop, the start-up sequencer with its band table and calibration, the
// frequency counter, the reference watchdog and the register block. The divider restart changes on
// a falling edge of ref_in together with the programme bits, and one register in the analog top
// takes all of them on the next rising edge, with the band and code in the bank beside the DAC, so
// the divider starts its first count with the new N on the reference edge where the entry takes
// effect.
`timescale 1ns / 1ps

module rufous_tick_logic (
  input  logic        ref_in,
  input  logic        rst_n,
  input  logic [3:0]  up,
  input  logic [3:0]  dn,
  input  logic        count_clk,       // output clock, counted by the frequency counter
  input  logic [4:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_write,
  output logic [15:0] reg_rdata,
  output logic [2:0]  band,
  output logic [8:0]  code,
  output logic [2:0]  p,
  output logic        n16,
  output logic [3:0]  keeper,
  output logic        divider_restart,
  output logic [5:0]  dcc_code,
  output logic        locked
);

  // loop
  logic              load_request, open_loop, clear_lock, hold_off;
  logic              seq_hold, seq_track, reg_hold, reg_track, skip_calibration, hold_band;
  logic signed [5:0] code_step;
  logic [2:0]        load_band;
  logic [14:0]       load_code;
  logic [15:0]       load_gain;
  logic [4:0]        load_n;
  logic [3:0]        loop_keeper, seq_keeper;
  logic              loop_locked, tracking, saturated, lead, lost;
  logic signed [3:0] d2;
  logic [8:0]        integral_code;
  logic [14:0]       integral_word;
  logic [1:0]        magnitude;

  // sequencer and counter
  logic              restart_request, count_start, count_done, count_busy;
  logic [9:0]        gate_cycles;
  logic [15:0]       count;
  logic [4:0]        target;
  logic              target_write, keeper_write;
  logic [3:0]        keeper_value, table_index, state;
  logic [2:0]        table_band;
  logic [14:0]       table_code;
  logic [15:0]       table_gain;
  logic              table_valid, cal_failed, loss_seen, no_lock_code, move_seen;
  logic              sequencer_locked, reference_lost, reference_lost_flag, reference_acknowledge;
  logic              reference_lost_seen;

  rufous_logic u_loop (
    .ref_in, .rst_n, .up, .dn,
    .hold_acquisition (seq_hold || reg_hold),
    .track            (seq_track || reg_track),
    .load_request, .open_loop, .code_step, .clear_lock, .hold_off,
    .preset_band      (load_band),
    .preset_code      (load_code),
    .preset_n         (load_n),
    .preset_keeper    (seq_keeper),
    .preset_gain      (load_gain),
    .band, .code, .p, .n16,
    .keeper           (loop_keeper),
    .locked           (loop_locked),
    .tracking, .d2, .integral_code, .integral_word, .magnitude, .saturated, .lead, .lost
  );

  rufous_frequency_counter u_counter (
    .ref_in, .count_clk, .rst_n,
    .start       (count_start),
    .gate_cycles,
    .done        (count_done),
    .busy        (count_busy),
    .count
  );

  rufous_sequencer u_sequencer (
    .ref_in, .rst_n, .integral_word, .code, .magnitude, .saturated, .lead,
    .loop_locked, .loop_lost (lost), .tracking,
    .load_request, .open_loop, .code_step, .clear_lock, .hold_off,
    .hold_acquisition (seq_hold),
    .track            (seq_track),
    .load_band, .load_code, .load_gain, .load_n,
    .keeper           (seq_keeper),
    .restart_request, .count_start, .gate_cycles, .count_done, .count_busy, .count,
    .target, .target_write, .keeper_write, .keeper_value, .skip_calibration, .hold_band, .table_index,
    .table_band, .table_code, .table_gain, .table_valid, .cal_failed,
    .locked           (sequencer_locked),
    .loss_seen, .no_lock_code, .move_seen,
    .reference_lost   (reference_lost_flag),
    .reference_acknowledge, .reference_lost_seen,
    .state_number     (state)
  );

  rufous_reference_watchdog u_watchdog (
    .ref_in, .count_clk, .rst_n,
    .acknowledge (reference_acknowledge),
    .lost        (reference_lost),
    .lost_flag   (reference_lost_flag)
  );

  rufous_registers u_registers (
    .ref_in, .rst_n,
    .address          (reg_addr),
    .write_data       (reg_wdata),
    .write            (reg_write),
    .read_data        (reg_rdata),
    .hold_acquisition (reg_hold),
    .track            (reg_track),
    .skip_calibration, .hold_band, .target, .target_write, .keeper_write, .keeper_value, .dcc_code, .table_index,
    .locked, .sequencer_locked, .reference_lost_flag, .reference_lost,
    .tracking, .cal_failed, .table_valid, .loss_seen, .no_lock_code, .reference_lost_seen, .move_seen,
    .state, .band, .code, .keeper,
    .loop_locked, .table_band, .table_code
  );

  // the keeper code reaches the detector straight from the sequencer, so calibration never reloads the loop
  assign keeper = seq_keeper;

  // The loop loads the new entry and programme bits on the falling edge after the request, and
  // divider_restart goes with them; the analog top's register takes all of them on the next rising
  // edge, so the restart never meets the old N or a half-changed programme.
  always_ff @(negedge ref_in or negedge rst_n) begin
    if (!rst_n)
      divider_restart <= 1'b0;
    else
      divider_restart <= restart_request;
  end

endmodule
