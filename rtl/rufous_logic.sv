// Loop logic of the PLL: detector sampling, loop filter, sigma-delta, lock and gear.
// Every flop changes on the falling edge of ref_in, 5 ns after the compared edges. The filter
// works through the next half cycle, so band and code are settled when the register bank
// beside the DAC captures them on the rising edge. While rst_n is low the outputs show the
// presets, and the loop starts from them at the first falling edge after rst_n rises. The
// sequencer can load the presets again at any falling edge (load_request), open the loop with
// the integral held, and add a code step for one cycle.
`timescale 1ns / 1ps

module rufous_logic #(
  parameter int GAIN_P_ACQ    = 16384,  // loop gains a reference cycle in 2^-16, see the filter
  parameter int GAIN_I_ACQ    = 512,
  parameter int GAIN_P_TRK    = 11141,
  parameter int GAIN_I_TRK    = 237,
  parameter int LSB_FS        = 8000,
  parameter int SLOPE_NOMINAL = 9563,   // 570 ppm a code at 1.6 GHz, bench dco, typical, schematic
  parameter int SLEW_CODES    = 4,
  parameter int TRACK_AFTER   = 32
) (
  input  logic              ref_in,
  input  logic              rst_n,
  input  logic [3:0]        up,
  input  logic [3:0]        dn,
  input  logic              hold_acquisition,
  input  logic              track,
  input  logic              load_request,
  input  logic              open_loop,
  input  logic signed [5:0] code_step,
  input  logic              clear_lock,
  input  logic              hold_off,
  input  logic [2:0]        preset_band,
  input  logic [14:0]       preset_code,     // Q9.6
  input  logic [4:0]        preset_n,        // 8 to 16
  input  logic [3:0]        preset_keeper,
  input  logic [15:0]       preset_gain,     // DCO slope of the entry, 2^-24 a code; 0 for none
  output logic [2:0]        band,
  output logic [8:0]        code,
  output logic [2:0]        p,
  output logic              n16,
  output logic [3:0]        keeper,
  output logic              locked,
  output logic              tracking,
  output logic signed [3:0] d2,
  output logic [8:0]        integral_code,
  output logic [14:0]       integral_word,   // Q9.6
  output logic [1:0]        magnitude,
  output logic              saturated,
  output logic              lead,
  output logic              lost
);

  logic              running;
  logic [7:0]        sample;
  logic [2:0]        band_q;
  logic [3:0]        p_q;
  logic [3:0]        keeper_q;
  logic              load;
  logic signed [3:0] d2_sample;
  logic [14:0]       word;
  logic [23:0]       integral;
  logic [8:0]        code_dithered;
  logic [3:0]        preset_p;
  logic              lock_q, tracking_q;

  assign load = !rst_n || load_request;

  // divider program: N = 8 + 4 p2 + 2 p1 + p0, or 16 with n16
  always_comb begin
    if (preset_n >= 5'd16)
      preset_p = 4'b1000;
    else if (preset_n <= 5'd8)
      preset_p = 4'b0000;
    else
      preset_p = {1'b0, 3'(preset_n - 5'd8)};
  end

  // reset release: the loop runs from the first falling edge with rst_n high
  always_ff @(negedge ref_in or negedge rst_n) begin
    if (!rst_n)
      running <= 1'b0;
    else
      running <= 1'b1;
  end

  // detector sample and presets
  always_ff @(negedge ref_in or negedge rst_n) begin
    if (!rst_n)
      sample <= '0;
    else
      sample <= {up, dn};
  end

  always_ff @(negedge ref_in) begin
    if (load) begin
      band_q   <= preset_band;
      p_q      <= preset_p;
      keeper_q <= preset_keeper;
    end
  end

  rufous_pd_decode u_decode (
    .up        (sample[7:4]),
    .dn        (sample[3:0]),
    .lead      (lead),
    .magnitude (magnitude),
    .saturated (saturated),
    .d2        (d2_sample)
  );

  rufous_loop_filter #(
    .GAIN_P_ACQ    (GAIN_P_ACQ),
    .GAIN_I_ACQ    (GAIN_I_ACQ),
    .GAIN_P_TRK    (GAIN_P_TRK),
    .GAIN_I_TRK    (GAIN_I_TRK),
    .LSB_FS        (LSB_FS),
    .SLOPE_NOMINAL (SLOPE_NOMINAL),
    .SLEW_CODES    (SLEW_CODES)
  ) u_filter (
    .clk         (ref_in),
    .rst_n       (rst_n),
    .load        (load),
    .advance     (running && !open_loop),
    .preset_word (preset_code),
    .preset_gain (preset_gain),
    .tracking    (tracking_q),
    .d2          (d2_sample),
    .saturated   (saturated),
    .lead        (lead),
    .code_step   (code_step),
    .word        (word),
    .integral    (integral)
  );

  rufous_sigma_delta u_sigma_delta (
    .clk     (ref_in),
    .load    (load),
    .advance (running),
    .word    (word),
    .code    (code_dithered)
  );

  rufous_lock_detect #(
    .TRACK_AFTER (TRACK_AFTER)
  ) u_lock (
    .clk              (ref_in),
    .rst_n            (rst_n),
    .advance          (running),
    .magnitude        (magnitude),
    .saturated        (saturated),
    .lead             (lead),
    .hold_acquisition (hold_acquisition),
    .track            (track),
    .clear            (clear_lock),
    .hold_off         (hold_off),
    .lost             (lost),
    .locked           (lock_q),
    .tracking         (tracking_q)
  );

  // outputs, with the presets shown until the loop runs
  always_comb begin
    if (running) begin
      band          = band_q;
      code          = code_dithered;
      {n16, p}      = p_q;
      keeper        = keeper_q;
      integral_code = integral[23:15];
      integral_word = integral[23:9];
    end else begin
      band          = preset_band;
      code          = preset_code[14:6];
      {n16, p}      = preset_p;
      keeper        = preset_keeper;
      integral_code = preset_code[14:6];
      integral_word = preset_code;
    end
    locked   = lock_q;
    tracking = tracking_q;
    d2       = d2_sample;
  end

endmodule
