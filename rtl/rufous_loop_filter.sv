// Proportional-integral loop filter on the detector value, with two gears.
// The integral is kept in code units (Q9.15), so a gear shift changes only the gains and leaves
// the average code, and with it the phase, where it was. While the detector is saturated the
// proportional term becomes a fixed slew of SLEW_CODES, and the integral goes on integrating the
// saturated value, SATURATED_GAIN times faster, but moves at most SLEW_CODES from where the
// saturated run began. Every sum clamps to the code range 0 to 511 and never wraps.
`timescale 1ns / 1ps

module rufous_loop_filter #(
  // Gains in 2^-14 code per detector LSB. Each is K = g * LSB / Kdco, with g the loop gain per
  // reference cycle and Kdco the DCO's phase step per reference cycle per code (5.5 ps nominal).
  // With one cycle of latency, g_p = 0.151 gives 4.0 MHz closed loop and g_p = 0.086 gives
  // 2.0 MHz, and g_i = g_p^2 / 4 keeps the phase margin above 60 degrees.
  parameter int KDCO_FS    = 5500,
  parameter int LSB_FS     = 8000,
  parameter int KP_ACQ     = 2478 * LSB_FS / KDCO_FS,
  parameter int KI_ACQ     = 94 * LSB_FS / KDCO_FS,
  parameter int KP_TRK     = 1408 * LSB_FS / KDCO_FS,
  parameter int KI_TRK     = 30 * LSB_FS / KDCO_FS,
  parameter int SLEW_CODES = 4,
  // While saturated the integral learns the entry's frequency error from the phase alone, and at
  // KI it needed most of 2 us for 4 codes (0.028 code a cycle); twice that settles a 4-code entry
  // with the first edge one output period late in 1.0 us. Outside saturation KI is unchanged.
  parameter int SATURATED_GAIN = 2
) (
  input  logic              clk,          // state changes on the falling edge
  input  logic              load,
  input  logic              advance,
  input  logic [14:0]       preset_word,  // Q9.6
  input  logic              tracking,
  input  logic signed [3:0] d2,
  input  logic              saturated,
  input  logic              lead,
  input  logic signed [5:0] code_step,    // codes added to the word, for the calibration step
  output logic [14:0]       word,         // Q9.6, for the modulator
  output logic [23:0]       integral      // Q9.15, the value behind word
);

  localparam int FRAC = 15;
  localparam logic signed [26:0] TOP = 27'sd16777215;  // 511 + (2^15 - 1) / 2^15

  localparam logic signed [26:0] RUN_LIMIT = 27'(SLEW_CODES <<< FRAC);

  logic [23:0]        integral_q, run_start_q, run_start;
  logic               run_q, run_lead_q, run_begins;
  logic signed [15:0] kp, ki;
  logic signed [26:0] integral_sum, run_low, run_high, proportional, total, rounded;

  function automatic logic [23:0] clamp(input logic signed [26:0] value);
    if (value < 0)
      return '0;
    else if (value > TOP)
      return TOP[23:0];
    else
      return value[23:0];
  endfunction

  // gear
  assign kp = 16'(tracking ? KP_TRK : KP_ACQ);
  assign ki = 16'(tracking ? KI_TRK : KI_ACQ);

  // saturated run of one sign and the integral where it began
  always_comb begin
    run_begins = saturated && (!run_q || lead != run_lead_q);
    run_start  = run_begins ? integral_q : run_start_q;
    run_low    = $signed({3'b0, run_start}) - RUN_LIMIT;
    run_high   = $signed({3'b0, run_start}) + RUN_LIMIT;
  end

  // integral path, bounded within a saturated run
  always_comb begin
    integral_sum = $signed({3'b0, integral_q}) + 27'(ki) * 27'(d2) * (saturated ? 27'(SATURATED_GAIN) : 27'sd1);
    if (saturated && integral_sum > run_high)
      integral_sum = run_high;
    else if (saturated && integral_sum < run_low)
      integral_sum = run_low;
    integral = advance ? clamp(integral_sum) : integral_q;
  end

  // proportional path, or the fixed slew
  always_comb begin
    if (!advance)
      proportional = '0;
    else if (saturated)
      proportional = d2 < 0 ? -27'(SLEW_CODES <<< FRAC) : 27'(SLEW_CODES <<< FRAC);
    else
      proportional = 27'(kp) * 27'(d2);
    proportional = proportional + (27'(code_step) <<< FRAC);
    total   = $signed({3'b0, clamp($signed({3'b0, integral}) + proportional)});
    rounded = (total + 27'sd256) >>> 9;
    word    = rounded > 27'sd32767 ? 15'h7fff : rounded[14:0];
  end

  always_ff @(negedge clk) begin
    if (load) begin
      integral_q  <= {preset_word, 9'b0};
      run_q       <= 1'b0;
      run_lead_q  <= 1'b0;
      run_start_q <= '0;
    end else if (advance) begin
      integral_q  <= integral;
      run_q       <= saturated;
      run_lead_q  <= lead;
      run_start_q <= run_start;
    end
  end

endmodule
