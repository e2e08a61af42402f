// rufous_logic behind one control vector, one preset vector and one status vector for d_cosim.
// The sequencer's hooks are tied off, so the loop runs from the presets exactly as in reset, and
// the filter's gains follow the DCO slope on the slope vector, as they follow a table entry's.
// The filter's word and the integral it holds (both Q9.6) leave on a vector of their own, because
// the modulator's dither hides a move of less than a code in the code, and because d_cosim's
// library maps the bits of a port wider than 32 onto the low 32.
`timescale 1ns / 1ps

module rufous_logic_cosim (
  input  logic [11:0] control,
  input  logic [26:0] preset,
  input  logic [15:0] slope,
  output logic [30:0] status,
  output logic [29:0] filter
);

  logic [8:0]  integral_code;
  logic [14:0] integral_word;
  logic [1:0]  magnitude;
  logic        saturated, lead, lost;

  rufous_logic u_logic (
    .ref_in           (control[11]),
    .rst_n            (control[10]),
    .up               (control[9:6]),
    .dn               (control[5:2]),
    .hold_acquisition (control[1]),
    .track            (control[0]),
    .load_request     (1'b0),
    .open_loop        (1'b0),
    .code_step        (6'sd0),
    .clear_lock       (1'b0),
    .hold_off         (1'b0),
    .preset_band      (preset[26:24]),
    .preset_code      (preset[23:9]),
    .preset_n         (preset[8:4]),
    .preset_keeper    (preset[3:0]),
    .preset_gain      (slope),
    .band             (status[30:28]),
    .code             (status[27:19]),
    .p                (status[18:16]),
    .n16              (status[15]),
    .keeper           (status[14:11]),
    .locked           (status[10]),
    .tracking         (status[9]),
    .d2               (status[8:5]),
    .integral_code    (integral_code),
    .integral_word    ,
    .magnitude        ,
    .saturated        ,
    .lead             ,
    .lost             
  );

  assign status[4:0] = integral_code[8:4];

  assign filter[29:15] = u_logic.u_filter.integral_q[23:9];
  assign filter[14:0]  = u_logic.word;

endmodule
