`timescale 1ns / 1ps

module ctrl_reset;

  localparam real PERIOD = 1000.0;
  localparam int SAMPLES = 6;

  logic clk, rst_n, pd, stim, comp, ref_ok;
  logic [3:0] amp;
  logic [7:0] pw, ipg;
  logic cal_done, busy, connect, int_rst, strobe, pd_a;
  logic [5:0] trim;
  logic [3:0] snk_en, src_en;

  ample_ctrl dut (.*);

  int reset_unknown = 0;
  int samples = 0;

  task automatic drive(input logic level);
    pd = level;
    stim = level;
    comp = level;
    ref_ok = level;
    amp = {4{level}};
    pw = {8{level}};
    ipg = {8{level}};
  endtask

  task automatic count_unknown(input string label);
    logic [19:0] outputs;
    int unknown;
    outputs = {cal_done, busy, trim, snk_en, src_en, connect, int_rst, strobe, pd_a};
    unknown = 0;
    foreach (outputs[bit_index]) if ($isunknown(outputs[bit_index])) unknown++;
    if (unknown != 0) $display("unknown: %0d output bits with %s", unknown, label);
    reset_unknown += unknown;
    samples++;
  endtask

  // every input held, then the clock run, with rst_n low throughout
  logic levels[3] = '{1'b0, 1'b1, 1'bx};

  initial begin
    #1 rst_n = 1'b0;
    foreach (levels[index]) begin
      drive(levels[index]);
      clk = levels[index];
      #(4 * PERIOD);
      count_unknown($sformatf("inputs at %b, clock held", levels[index]));
      repeat (4) begin
        #(PERIOD / 2) clk = 1'b1;
        #(PERIOD / 2) clk = 1'b0;
      end
      #(PERIOD / 4);
      count_unknown($sformatf("inputs at %b, clock running", levels[index]));
    end
    $display("samples = %0d", samples);
    $display("reset_unknown = %0d", reset_unknown);
    if (samples != SAMPLES) $fatal(1, "ctrl_reset: %0d samples, expected %0d", samples, SAMPLES);
    $finish;
  end

endmodule
