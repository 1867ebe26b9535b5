`timescale 1ns / 1ps

// Electrode offset after a long pulse train at the model's code and its two neighbours. The train
// is stepped from one phase edge to the next with the model's own equations.
module longrun;

  import ample_equations::*;

  localparam real PERIOD = 1000.0;
  localparam int PULSE_COUNT = 10000;
  localparam real PULSE_INTERVAL = 10e-3;
  localparam int WIDTH = 50;
  localparam int GAP = 10;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic pd = 1'b0;
  logic stim = 1'b0;
  logic [3:0] amp = 4'd15;
  logic [7:0] pw = WIDTH;
  logic [7:0] ipg = GAP;
  logic ref_ok = 1'b1;
  logic cal_done, busy;
  logic [5:0] trim;
  real elec_current, elec_voltage;

  ample_model dut (.*);

  always #(PERIOD / 2) clk = !clk;

  string path;
  real phase_edges[4];
  real sink_width, gap_width, source_width, rest_width;

  // phase edges of one pulse of the model, in seconds
  task automatic time_one_pulse();
    @(negedge clk) stim = 1'b1;
    repeat (3) @(negedge clk);
    stim = 1'b0;
    @(posedge dut.connect) phase_edges[0] = $realtime * 1e-9;
    @(negedge dut.connect) phase_edges[1] = $realtime * 1e-9;
    @(posedge dut.connect) phase_edges[2] = $realtime * 1e-9;
    @(negedge dut.connect) phase_edges[3] = $realtime * 1e-9;
    wait (!busy);
    sink_width   = phase_edges[1] - phase_edges[0];
    gap_width    = phase_edges[2] - phase_edges[1];
    source_width = phase_edges[3] - phase_edges[2];
    rest_width   = PULSE_INTERVAL - (phase_edges[3] - phase_edges[0]);
  endtask

  function automatic real train(input int code);
    real voltage, sink, source;
    sink = dut.sink_current * amp / 15.0;
    source = dut.source_current[code] * amp / 15.0;
    voltage = 0.0;
    for (int pulse = 0; pulse < PULSE_COUNT; pulse++) begin
      if (pulse > 0) voltage = electrode_step(voltage, 0.0, 0.0, 0.0, rest_width);
      voltage = electrode_step(voltage, -sink, 0.0, 0.0, sink_width);
      voltage = edge_step(voltage, dut.edge_charge_sink);
      voltage = electrode_step(voltage, 0.0, 0.0, 0.0, gap_width);
      voltage = electrode_step(voltage, source, 0.0, 0.0, source_width);
      voltage = edge_step(voltage, dut.edge_charge_source);
    end
    return voltage;
  endfunction

  initial begin
    int final_code;
    if (!$value$plusargs("parameters=%s", path)) $fatal(1, "longrun: no +parameters=FILE");
    dut.load_parameters(path);

    #(2.1 * PERIOD) rst_n = 1'b1;
    repeat (200) @(posedge clk) if (cal_done) break;
    if (!cal_done) $fatal(1, "longrun: calibration did not finish");
    final_code = trim;
    $display("model_code = %0d", final_code);
    repeat (4) @(posedge clk);
    time_one_pulse();
    $display("sink_width_us = %.6f", sink_width * 1e6);
    $display("gap_us = %.6f", gap_width * 1e6);
    $display("source_width_us = %.6f", source_width * 1e6);

    for (int code = final_code - 1; code <= final_code + 1; code++)
      if (code >= 0 && code < 64) $display("offset_code %0d = %.6f", code, 1e3 * train(code));
    $finish;
  end

endmodule
