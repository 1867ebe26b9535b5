`timescale 1ns / 1ps

// The model's own calibration, its pulses at a fixed code and the balance sweep.
module model_bench;

  localparam real PERIOD = 1000.0;
  localparam int CYCLE_LIMIT = 200;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic pd = 1'b0;
  logic stim = 1'b0;
  logic [3:0] amp = 4'd15;
  logic [7:0] pw = 8'd50;
  logic [7:0] ipg = 8'd10;
  logic ref_ok = 1'b1;
  logic cal_done, busy;
  logic [5:0] trim;
  real elec_current, elec_voltage;

  ample_model dut (.*);

  always #(PERIOD / 2) clk = !clk;

  string path;
  int strobes = 0;
  bit sweeping = 1'b0;

  // integrator at each decision
  always @(posedge dut.strobe) begin
    #1;
    if (!cal_done && rst_n && !sweeping) begin
      strobes++;
      $display("strobe_integrator %0d = %.9e", strobes, dut.integrator);
    end
  end

  task automatic calibrate();
    int cycles;
    rst_n = 1'b0;
    strobes = 0;
    #(2.1 * PERIOD);
    rst_n = 1'b1;
    for (cycles = 0; cycles < CYCLE_LIMIT && !cal_done; cycles++) @(posedge clk);
    if (!cal_done) $fatal(1, "model_bench: calibration did not finish in %0d cycles", CYCLE_LIMIT);
  endtask

  // one pulse; prints the charge of each phase
  task automatic pulse(input int width, input int gap);
    real start;
    pw  = width;
    ipg = gap;
    @(negedge clk) stim = 1'b1;
    repeat (3) @(negedge clk);
    stim = 1'b0;
    @(posedge dut.connect) start = dut.delivered_charge;
    @(negedge dut.connect) #1 $display("phase_charge = %.9e", dut.delivered_charge - start);
    @(posedge dut.connect) start = dut.delivered_charge;
    @(negedge dut.connect) #1 $display("phase_charge = %.9e", dut.delivered_charge - start);
    wait (!busy);
    repeat (4) @(posedge clk);
  endtask

  // final code against a linear table whose balance moves in fine steps
  task automatic sweep(input real first, input real last, input real increment);
    real balance, step, sink, error, worst, worst_balance;
    int count;
    step = (dut.source_current[63] - dut.source_current[0]) / 63.0;
    sink = dut.sink_current;
    worst = -1.0;
    count = 0;
    for (balance = first; balance <= last + 1e-9; balance += increment) begin
      for (int code = 0; code < 64; code++) dut.source_current[code] = sink + (code - balance) * step;
      calibrate();
      error = trim - balance;
      if (error < 0.0) error = -error;
      if (error > worst) begin
        worst = error;
        worst_balance = balance;
      end
      count++;
    end
    $display("sweep_count = %0d", count);
    $display("sweep_worst_balance = %.4f", worst_balance);
    $display("sweep_worst_lsb = %.6f", worst);
  endtask

  initial begin
    int code;
    if (!$value$plusargs("parameters=%s", path)) $fatal(1, "model_bench: no +parameters=FILE");
    dut.load_parameters(path);

    sweeping = $test$plusargs("sweep");
    if (sweeping) sweep(8.0, 56.0, 0.05);
    else begin
      calibrate();
      $display("model_code = %0d", trim);
      if ($value$plusargs("pulse_code=%d", code)) begin
        force dut.trim = code;
        repeat (4) @(posedge clk);
        #(7.0 * PERIOD);
        pulse(50, 10);
        pulse(5, 10);
        pulse(5, 2);
        release dut.trim;
      end
    end
    $finish;
  end

endmodule
