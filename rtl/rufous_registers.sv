// Register block on a port synchronous to ref_in. A write to a reserved address, to a read-only
// register or with a value out of range is refused: it changes nothing and sets STATUS.refused,
// which a write of 1 to that bit clears.
`timescale 1ns / 1ps

module rufous_registers (
  input  logic        ref_in,        // falling edge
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
  // status
  input  logic        locked,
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

  logic [3:0] control;
  logic       refused;
  logic       accepted;

  assign hold_acquisition = control[0];
  assign track            = control[1];
  assign skip_calibration = control[2];
  assign hold_band        = control[3];
  assign table_index      = 4'(address - TABLE_FIRST);

  // what a write may change
  always_comb begin
    case (address)
      CTRL:    accepted = write_data[15:4] == '0;
      TARGET:  accepted = write_data >= 16'd8 && write_data <= 16'd16;
      STATUS:  accepted = write_data[15:4] == '0 && write_data[2:0] == '0;
      KEEPER:  accepted = write_data[15:4] == '0;
      DCC:     accepted = write_data[15:6] == '0;
      default: accepted = 1'b0;
    endcase
  end

  always_ff @(negedge ref_in or negedge rst_n) begin
    if (!rst_n) begin
      control      <= '0;
      target       <= 5'd16;
      target_write <= 1'b0;
      keeper_write <= 1'b0;
      keeper_value <= 4'd6;
      dcc_code     <= 6'd32;
      refused      <= 1'b0;
    end else begin
      target_write <= 1'b0;
      keeper_write <= 1'b0;
      if (write && !accepted)
        refused <= 1'b1;
      else if (write) begin
        case (address)
          CTRL:   control <= write_data[3:0];
          TARGET: begin
            target       <= write_data[4:0];
            target_write <= 1'b1;
          end
          STATUS: if (write_data[3]) refused <= 1'b0;
          KEEPER: begin
            keeper_value <= write_data[3:0];
            keeper_write <= 1'b1;
          end
          DCC:    dcc_code <= write_data[5:0];
          default: ;
        endcase
      end
    end
  end

  // read
  always_comb begin
    case (address)
      CTRL:    read_data = {12'd0, control};
      TARGET:  read_data = {11'd0, target};
      STATUS:  read_data = {3'd0, move_seen, state, no_lock_code, reference_lost_seen, loss_seen, table_valid, refused,
                            cal_failed, tracking, locked};
      BAND:    read_data = {4'd0, band, code};
      GEAR:    read_data = {15'd0, tracking};
      KEEPER:  read_data = {12'd0, keeper};
      LOCK:    read_data = {14'd0, loop_locked, locked};
      DCC:     read_data = {10'd0, dcc_code};
      default: read_data = address >= TABLE_FIRST && address <= TABLE_LAST ? {1'b0, table_band, table_code[14:3]} : 16'd0;
    endcase
  end

endmodule
