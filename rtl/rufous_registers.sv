// Register block on a port synchronous to ref_in. A write to a reserved address, to a read-only
// register or with a value out of range is refused: it changes nothing and sets STATUS.refused,
// which a write of 1 to that bit clears.
//
// The port is captured on the falling edge with only its address decode and range checks in front,
// and a write reaches the outputs through a bypass behind those flops, so the loop and the sequencer
// see it on the same edge as before. Read data passes a latch that is open while ref_in is high, so
// the port has a whole cycle from the rising edge and always shows the band and code in the bank.
`timescale 1ns / 1ps

module rufous_registers (
  input  logic        ref_in,
  input  logic        rst_n,
  input  logic [4:0]  address,
  input  logic [15:0] write_data,
  input  logic        write,
  output logic [15:0] read_data,
  // control
  output logic        hold_acquisition,
  output logic        track,
  output logic        skip_calibration,
  output logic        hold_band,
  output logic [4:0]  target,
  output logic        target_write,
  output logic        keeper_write,
  output logic [3:0]  keeper_value,
  output logic [5:0]  dcc_code,
  output logic [3:0]  table_index,
  output logic        locked,
  // status
  input  logic        sequencer_locked,
  input  logic        reference_lost_flag,
  input  logic        reference_lost,    // count_clk domain
  input  logic        tracking,
  input  logic        cal_failed,
  input  logic        table_valid,
  input  logic        loss_seen,
  input  logic        no_lock_code,
  input  logic        reference_lost_seen,
  input  logic        move_seen,
  input  logic [3:0]  state,
  input  logic [2:0]  band,
  input  logic [8:0]  code,
  input  logic [3:0]  keeper,
  input  logic        loop_locked,
  input  logic [2:0]  table_band,
  input  logic [14:0] table_code
);

  localparam logic [4:0] CTRL = 5'd0, TARGET = 5'd1, STATUS = 5'd2, BAND = 5'd3, GEAR = 5'd4,
                         KEEPER = 5'd5, LOCK = 5'd6, DCC = 5'd7, TABLE_FIRST = 5'd8, TABLE_LAST = 5'd16;

  logic [3:0] control, control_q;
  logic [4:0] target_q;
  logic [3:0] keeper_q;
  logic [5:0] dcc_value, dcc_q;
  logic       refused, refused_q;
  logic       accepted;

  assign hold_acquisition = control[0];
  assign track            = control[1];
  assign skip_calibration = control[2];
  assign hold_band        = control[3];
  assign table_index      = 4'(address - TABLE_FIRST);

  // port capture
  // A write is decoded and checked in front of these flops, so a register that the loop or the
  // sequencer reads sees only a flop and a bypass multiplexer.
  logic       write_q, write_control, write_status, write_dcc;
  logic [5:0] data_q;

  always_ff @(negedge ref_in or negedge rst_n) begin
    if (!rst_n) begin
      write_q       <= 1'b0;
      data_q        <= '0;
      write_control <= 1'b0;
      target_write  <= 1'b0;
      write_status  <= 1'b0;
      keeper_write  <= 1'b0;
      write_dcc     <= 1'b0;
    end else begin
      write_q       <= write;
      data_q        <= write_data[5:0];
      write_control <= write && address == CTRL && write_data[15:4] == '0;
      target_write  <= write && address == TARGET && write_data >= 16'd8 && write_data <= 16'd16;
      write_status  <= write && address == STATUS && write_data[15:4] == '0 && write_data[2:0] == '0;
      keeper_write  <= write && address == KEEPER && write_data[15:4] == '0;
      write_dcc     <= write && address == DCC && write_data[15:6] == '0;
    end
  end

  assign accepted = write_control || target_write || write_status || keeper_write || write_dcc;

  // registers, with the write that the port flops hold bypassed to the outputs
  always_comb begin
    control      = write_control ? data_q[3:0] : control_q;
    target       = target_write ? data_q[4:0] : target_q;
    keeper_value = keeper_write ? data_q[3:0] : keeper_q;
    dcc_value    = write_dcc ? data_q : dcc_q;
    if (write_q && !accepted)
      refused = 1'b1;
    else if (write_status && data_q[3])
      refused = 1'b0;
    else
      refused = refused_q;
  end

  always_ff @(negedge ref_in or negedge rst_n) begin
    if (!rst_n) begin
      control_q <= '0;
      target_q  <= 5'd16;
      keeper_q  <= 4'd6;
      dcc_q     <= 6'd32;
      refused_q <= 1'b0;
    end else begin
      control_q <= control;
      target_q  <= target;
      keeper_q  <= keeper_value;
      dcc_q     <= dcc_value;
      refused_q <= refused;
    end
  end

  // The DCC code leaves from its register, a cycle after the write, because a value from the falling
  // edge has only half a cycle to the port.
  assign dcc_code = dcc_q;

  // band and code as the bank holds them, and locked for the port
  // A stopped reference freezes the copy, so the watchdog's own output clears locked at once.
  logic [2:0] bank_band;
  logic [8:0] bank_code;
  logic       locked_q;

  always_ff @(posedge ref_in or negedge rst_n) begin
    if (!rst_n) begin
      bank_band <= '0;
      bank_code <= '0;
      locked_q  <= 1'b0;
    end else begin
      bank_band <= band;
      bank_code <= code;
      locked_q  <= sequencer_locked && !reference_lost_flag;
    end
  end

  assign locked = locked_q && !reference_lost;

  // read
  logic [15:0] read_word, read_open;

  always_comb begin
    case (address)
      CTRL:    read_word = {12'd0, control};
      TARGET:  read_word = {11'd0, target};
      STATUS:  read_word = {3'd0, move_seen, state, no_lock_code, reference_lost_seen, loss_seen, table_valid, refused,
                            cal_failed, tracking, locked};
      BAND:    read_word = {4'd0, bank_band, bank_code};
      GEAR:    read_word = {15'd0, tracking};
      KEEPER:  read_word = {12'd0, keeper};
      LOCK:    read_word = {14'd0, loop_locked, locked};
      DCC:     read_word = {10'd0, dcc_value};
      default: read_word = address >= TABLE_FIRST && address <= TABLE_LAST ? {1'b0, table_band, table_code[14:3]} : 16'd0;
    endcase
  end

  // The latch holds the word through the low half of the cycle, where the falling edge changes the
  // status, and the port reads zero in reset, before the latch has first opened.
  always_latch begin
    if (ref_in)
      read_open = read_word;
  end

  assign read_data = rst_n ? read_open : 16'd0;

endmodule
