// Reset test of the whole logic in Icarus: no output may be unknown in reset or after release
`timescale 1ns / 1ps

module tb_reset;

  logic        ref_in = 1'b0;
  logic        rst_n = 1'bx;
  logic [3:0]  up = 4'b0001;
  logic [3:0]  dn = 4'b0000;
  logic        count_clk = 1'b0;
  logic [4:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic        reg_write = 1'b0;
  logic [15:0] reg_rdata;
  logic [2:0]  band;
  logic [8:0]  code;
  logic [2:0]  p;
  logic        n16;
  logic [3:0]  keeper;
  logic        divider_restart;
  logic [5:0]  dcc_code;
  logic        locked;

  int unknown = 0;
  int checks = 0;

  rufous_tick_logic dut (.*);

  always #5 ref_in = ~ref_in;
  always #0.3125 count_clk = ~count_clk;

  // every output, and every register through the read port
  task automatic check(input string when);
    for (int address = 0; address < 32; address++) begin
      reg_addr = 5'(address);
      #0.01;
      checks++;
      if ((^{reg_rdata, band, code, p, n16, keeper, divider_restart, dcc_code, locked}) === 1'bx) begin
        unknown++;
        $display("FAIL %s: unknown output at register %0d: rdata %b band %b code %b p %b n16 %b keeper %b restart %b dcc %b locked %b",
                 when, address, reg_rdata, band, code, p, n16, keeper, divider_restart, dcc_code, locked);
      end
    end
    reg_addr = '0;
  endtask

  // reset is asserted before the first clock edge, from an unknown level as at power-up
  initial begin
    #0.5 rst_n = 1'b0;
    #0.5 check("at the start of reset");
    repeat (3) @(posedge ref_in);
    #1 check("in reset");
    #0.1 rst_n = 1'b1;
    for (int cycle = 0; cycle < 300; cycle++) begin
      @(posedge ref_in);
      up = cycle % 3 == 0 ? 4'b0011 : 4'b0000;
      dn = cycle % 3 == 0 ? 4'b0000 : 4'b0001;
      #1 check($sformatf("cycle %0d after release", cycle));
    end
    rst_n = 1'b0;
    #1 check("in a second reset");
    $display("%0d checks, %0d with an unknown output", checks, unknown);
    if (unknown != 0)
      $fatal(1, "reset test failed");
    $finish;
  end

endmodule
