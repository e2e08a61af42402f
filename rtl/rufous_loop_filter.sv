// Proportional-integral loop filter on the detector value, with two gears.
// The integral is kept in code units (Q9.15), so a gear shift changes only the gains and leaves
// the average code, and with it the phase, where it was. While the detector is saturated the
// proportional term becomes a fixed slew of SLEW_CODES, and the integral goes on integrating the
// saturated value, SATURATED_GAIN times faster, but moves at most SLEW_CODES from where the
// saturated run began. Every sum clamps to the code range 0 to 511 and never wraps. The gains are
// loop gains a reference cycle, turned into code words by the DCO slope of the entry last loaded,
// with one division after each load.
`timescale 1ns / 1ps

module rufous_loop_filter #(
  // Loop gains in 2^-16, the share of a phase error that the loop takes back in a reference cycle.
  // With one cycle of latency and the code path's settling, acquisition (0.25, 0.25^2 / 8) gives
  // 8.5 MHz closed loop with 58 degrees, and tracking (0.17, 0.17^2 / 8) 4.6 MHz with 66 degrees.
  parameter int GAIN_P_ACQ     = 16384,
  parameter int GAIN_I_ACQ     = 512,
  parameter int GAIN_P_TRK     = 11141,
  parameter int GAIN_I_TRK     = 237,
  parameter int LSB_FS         = 8000,
  parameter int REF_FS         = 10_000_000,
  // slope used until an entry with a slope is loaded: 570 ppm a code (2^-24)
  parameter int SLOPE_NOMINAL  = 9563,
  parameter int SLEW_CODES     = 4,
  // While saturated the integral learns the entry's frequency error from the phase alone, and at
  // the first gains' KI it needed most of 2 us for 4 codes (0.028 code a cycle); twice that settled
  // a 4-code entry with the first edge one output period late in 1.0 us. Outside saturation KI is
  // unchanged.
  parameter int SATURATED_GAIN = 2
) (
  input  logic              clk,          // state changes on the falling edge
  input  logic              rst_n,
  input  logic              load,
  input  logic              advance,
  input  logic [14:0]       preset_word,  // Q9.6
  input  logic [15:0]       preset_gain,  // DCO slope, fraction of frequency a code in 2^-24; 0 for none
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

  // A code word in 2^-14 code per detector LSB is g x LSB / (slope x T_ref) x 2^14. With the
  // reciprocal r = 2^38 x LSB / T_ref / slope, that is g_word x r / 2^16.
  localparam longint RECIPROCAL_SCALE   = (longint'(1) <<< 38) * longint'(LSB_FS) / longint'(REF_FS);
  localparam longint RECIPROCAL_NOMINAL = RECIPROCAL_SCALE / longint'(SLOPE_NOMINAL);
  localparam logic [16:0] RECIPROCAL_MAX = '1;

  function automatic logic [15:0] code_word(input logic [16:0] gain, input logic [16:0] reciprocal);
    logic [34:0] value;
    value = (35'(gain) * 35'(reciprocal) + 35'd32768) >> 16;
    return value > 35'd32767 ? 16'd32767 : value[15:0];
  endfunction

  logic [23:0]        integral_q, run_start_q, run_start;
  logic               run_q, run_lead_q, run_begins;
  logic signed [15:0] kp, ki;
  logic signed [26:0] integral_sum, run_low, run_high, proportional, total, rounded;

  // gain words of both gears and the slope they are waiting for
  logic [15:0] kp_acquisition, ki_acquisition, kp_tracking, ki_tracking;
  logic [15:0] slope_q;
  logic        slope_pending, divide_start, divide_done, divide_busy;
  logic [47:0] quotient;
  logic [16:0] reciprocal;

  function automatic logic [23:0] clamp(input logic signed [26:0] value);
    if (value < 0)
      return '0;
    else if (value > TOP)
      return TOP[23:0];
    else
      return value[23:0];
  endfunction

  // slope normalisation
  // Reset leaves the nominal slope's words, and every load (reset included) divides again once the
  // divider is free. A load while a division runs leaves its slope pending, and that result is dropped.
  assign divide_start = slope_pending && !divide_busy;
  assign reciprocal   = quotient[47:17] != '0 ? RECIPROCAL_MAX : quotient[16:0];

  rufous_divide u_divide (
    .clk         (clk),
    .rst_n       (rst_n),
    .start       (divide_start),
    .numerator   (48'(RECIPROCAL_SCALE)),
    .denominator ({16'd0, slope_q}),
    .done        (divide_done),
    .busy        (divide_busy),
    .quotient    (quotient)
  );

  always_ff @(negedge clk) begin
    if (load) begin
      slope_q       <= preset_gain == '0 ? 16'(SLOPE_NOMINAL) : preset_gain;
      slope_pending <= 1'b1;
    end else if (divide_start)
      slope_pending <= 1'b0;
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      kp_acquisition <= code_word(17'(GAIN_P_ACQ), 17'(RECIPROCAL_NOMINAL));
      ki_acquisition <= code_word(17'(GAIN_I_ACQ), 17'(RECIPROCAL_NOMINAL));
      kp_tracking    <= code_word(17'(GAIN_P_TRK), 17'(RECIPROCAL_NOMINAL));
      ki_tracking    <= code_word(17'(GAIN_I_TRK), 17'(RECIPROCAL_NOMINAL));
    end else if (divide_done && !slope_pending) begin
      kp_acquisition <= code_word(17'(GAIN_P_ACQ), reciprocal);
      ki_acquisition <= code_word(17'(GAIN_I_ACQ), reciprocal);
      kp_tracking    <= code_word(17'(GAIN_P_TRK), reciprocal);
      ki_tracking    <= code_word(17'(GAIN_I_TRK), reciprocal);
    end
  end

  // gear
  assign kp = tracking ? kp_tracking : kp_acquisition;
  assign ki = tracking ? ki_tracking : ki_acquisition;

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
