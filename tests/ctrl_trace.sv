`timescale 1ns / 1ps

module ctrl_trace;

  localparam real HALF = 500.0;
  localparam real STOP = 73000.0;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic pd = 1'b0;
  logic stim = 1'b0;
  logic [3:0] amp = 4'd15;
  logic [7:0] pw = 8'd5;
  logic [7:0] ipg = 8'd2;
  logic comp = 1'b0;
  logic ref_ok = 1'b1;
  logic cal_done, busy, connect, int_rst, strobe, pd_a;
  logic [5:0] trim;
  logic [3:0] snk_en, src_en;

  ample_ctrl dut (.*);

  always #HALF clk = !clk;
  initial #2000 rst_n = 1'b1;

  // one pulse after cal_done, with a gap that runs as 3
  initial #53250 stim = 1'b1;

  // one line 50 ns before every clock edge
  initial begin
    $display("time_ns strobe int_rst trim cal_done busy connect snk_en src_en pd_a");
    #(2 * HALF - 50.0);
    while ($realtime < STOP) begin
      $display("%0d %b %b %0d %b %b %b %0d %0d %b", $rtoi($realtime), strobe, int_rst, trim, cal_done, busy,
               connect, snk_en, src_en, pd_a);
      #HALF;
    end
    $finish(0);
  end

endmodule
