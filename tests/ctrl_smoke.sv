`timescale 1ns / 1ps

module ctrl_smoke;

  localparam real PERIOD = 1000.0;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic pd = 1'b0;
  logic stim = 1'b0;
  logic [3:0] amp = 4'd15;
  logic [7:0] pw = 8'd5;
  logic [7:0] ipg = 8'd3;
  logic comp = 1'b0;
  logic ref_ok = 1'b0;
  logic cal_done, busy, connect, int_rst, strobe, pd_a;
  logic [5:0] trim;
  logic [3:0] snk_en, src_en;

  ample_ctrl dut (.*);

  always #(PERIOD / 2) clk = !clk;

  int passed = 0;
  int failed = 0;

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL at %0.1f us: %s", $realtime / 1000.0, what);
    end
  endtask

  // reference follows pd_a, as the analog reference does
  logic ref_follow = 1'b1;
  always @(posedge pd_a) if (ref_follow) ref_ok <= 1'b0;
  always @(negedge pd_a) if (ref_follow) ref_ok <= #5000 1'b1;

  // behavioural comparator
  // The net charge of a window is the sum over its cycles of (code - balance),
  // sampled a quarter cycle after each rising edge while the integrator is open.
  real balance = 18.4;
  real charge = 0.0;
  int window_cycles = 0;

  always @(posedge clk) begin
    #(PERIOD / 4);
    if (int_rst) begin
      charge = 0.0;
      window_cycles = 0;
    end else if (!strobe) begin
      charge += real'(trim) - balance;
      window_cycles++;
    end
  end

  int bad_windows = 0;
  int full_scale_misses = 0;
  always @(posedge strobe) begin
    if (window_cycles != 4) bad_windows++;
    if (snk_en != 4'hF || src_en != 4'hF || connect) full_scale_misses++;
    comp <= #20 (charge > 0.0);
  end

  // event log for the pulse checks
  real connect_rise[0:7], connect_fall[0:7], reset_rise[0:7], reset_fall[0:7];
  real sink_on[0:7], sink_off[0:7], source_on[0:7], source_off[0:7];
  logic [3:0] sink_level[0:7], source_level[0:7];
  int connect_rises = 0, connect_falls = 0, reset_rises = 0, reset_falls = 0;
  int sink_ons = 0, sink_offs = 0, source_ons = 0, source_offs = 0;

  task automatic clear_log;
    connect_rises = 0;
    connect_falls = 0;
    reset_rises = 0;
    reset_falls = 0;
    sink_ons = 0;
    sink_offs = 0;
    source_ons = 0;
    source_offs = 0;
  endtask

  always @(posedge connect) if (connect_rises < 8) connect_rise[connect_rises++] = $realtime;
  always @(negedge connect) if (connect_falls < 8) connect_fall[connect_falls++] = $realtime;
  always @(posedge int_rst) if (reset_rises < 8) reset_rise[reset_rises++] = $realtime;
  always @(negedge int_rst) if (reset_falls < 8) reset_fall[reset_falls++] = $realtime;
  always @(snk_en)
    if (snk_en != 0 && sink_ons < 8) begin
      sink_level[sink_ons] = snk_en;
      sink_on[sink_ons++] = $realtime;
    end else if (snk_en == 0 && sink_offs < 8) sink_off[sink_offs++] = $realtime;
  always @(src_en)
    if (src_en != 0 && source_ons < 8) begin
      source_level[source_ons] = src_en;
      source_on[source_ons++] = $realtime;
    end else if (src_en == 0 && source_offs < 8) source_off[source_offs++] = $realtime;

  function automatic int in_cycles(input real span);
    return $rtoi(span / PERIOD + 0.5);
  endfunction

  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
  endtask

  // reset released mid-cycle, away from both clock edges
  real release_time;
  task automatic reset_and_release;
    rst_n = 1'b0;
    cycles(3);
    @(negedge clk);
    #200;
    rst_n = 1'b1;
    release_time = $realtime;
  endtask

  task automatic calibrate(input real target, input int expected, input string name);
    int elapsed;
    balance = target;
    bad_windows = 0;
    full_scale_misses = 0;
    clear_log;
    reset_and_release;
    fork
      wait (cal_done);
      cycles(100);
    join_any
    disable fork;
    elapsed = $rtoi(($realtime - release_time) / PERIOD + 0.999);
    check(cal_done, {name, ": cal_done rises"});
    check(trim == expected[5:0], $sformatf("%s: final code %0d, expected %0d", name, trim, expected));
    check(elapsed < 60, $sformatf("%s: calibration took %0d cycles", name, elapsed));
    check(bad_windows == 0, {name, ": every window is four cycles"});
    check(full_scale_misses == 0, {name, ": full scale and switch open at every strobe"});
    check(!busy && snk_en == 0 && src_en == 0 && int_rst && !connect, {name, ": parked after calibration"});
    check(sink_ons > 0 && source_ons > 0 && reset_falls > 0 && in_cycles(reset_fall[0] - sink_on[0]) >= 10
          && in_cycles(reset_fall[0] - source_on[0]) >= 10, {name, ": mirrors on 10 cycles before the first window"});
    $display("%s: balance %0.2f, final code %0d, %0d cycles", name, target, trim, elapsed);
  endtask

  task automatic pulse_and_check(input logic [3:0] level, input int width, input int gap, input bit disturb,
                                 input string name);
    @(negedge clk);
    clear_log;
    amp = level;
    pw = width[7:0];
    ipg = gap[7:0];
    stim = 1'b1;
    if (disturb) begin
      cycles(6);
      amp = ~level;
      pw = pw + 8'd7;
      ipg = ipg + 8'd4;
      wait (connect_falls == 1);
      cycles(1);
      pw = 8'd1;
      ipg = 8'd0;
    end
    cycles(4);
    stim = 1'b0;
    wait (!busy);
    cycles(3);
    begin
      int expected_gap;
      expected_gap = (gap < 3) ? 3 : gap;
      check(connect_rises == 2 && connect_falls == 2, {name, ": two phases"});
      check(in_cycles(connect_fall[0] - connect_rise[0]) == width, {name, ": cathodic width"});
      check(in_cycles(connect_fall[1] - connect_rise[1]) == width, {name, ": anodic width"});
      check(in_cycles(connect_rise[1] - connect_fall[0]) == expected_gap, {name, ": gap"});
      check(sink_ons == 1 && sink_level[0] == level, {name, ": sink segments"});
      check(source_ons == 1 && source_level[0] == level, {name, ": source segments"});
      check(in_cycles(connect_rise[0] - sink_on[0]) == 2, {name, ": sink settles two cycles"});
      check(in_cycles(connect_rise[1] - source_on[0]) == 2, {name, ": source settles two cycles"});
      check(in_cycles(sink_off[0] - connect_fall[0]) == 1, {name, ": sink off one cycle after"});
      check(in_cycles(source_off[0] - connect_fall[1]) == 1, {name, ": source off one cycle after"});
      check(reset_falls == 2 && reset_fall[0] == connect_rise[0] && reset_fall[1] == connect_rise[1],
            {name, ": reset opens as the switch closes"});
      check(reset_rises == 2 && reset_rise[0] == connect_fall[0] && reset_rise[1] == connect_fall[1],
            {name, ": reset closes as the switch opens"});
    end
  endtask

  int toggles;
  int pd_offsets[3] = '{6, 13, 17};
  always @(posedge dut.gated_clock) toggles++;

  initial begin
    ref_ok = 1'b1;
    rst_n = 1'b0;
    #1;
    cycles(2);
    #1;
    check(!$isunknown({cal_done, busy, trim, snk_en, src_en, connect, int_rst, strobe, pd_a}),
          "no unknown output in reset");

    // calibration search
    calibrate(18.4, 18, "balance 18.4");
    calibrate(18.6, 19, "balance 18.6");
    calibrate(45.4, 45, "balance 45.4");
    calibrate(31.7, 32, "balance 31.7");
    calibrate(62.4, 62, "balance 62.4");
    calibrate(62.6, 63, "balance 62.6");
    calibrate(80.0, 63, "source always weak");
    calibrate(0.3, 0, "balance 0.3");
    calibrate(-5.0, 0, "source always strong");

    // pulses
    calibrate(18.4, 18, "before pulses");
    pulse_and_check(4'd9, 5, 3, 1'b0, "pulse pw 5 ipg 3");
    pulse_and_check(4'd15, 5, 2, 1'b0, "pulse pw 5 ipg 2");
    pulse_and_check(4'd15, 3, 0, 1'b0, "pulse ipg 0");
    pulse_and_check(4'd1, 1, 1, 1'b0, "pulse pw 1 ipg 1");
    pulse_and_check(4'd6, 6, 4, 1'b1, "inputs changed during the pulse");

    // pw of zero and stim while busy
    clear_log;
    pw = 8'd0;
    stim = 1'b1;
    cycles(8);
    stim = 1'b0;
    cycles(4);
    check(connect_rises == 0 && !busy, "pw 0 starts no pulse");
    pw = 8'd4;
    ipg = 8'd2;
    stim = 1'b1;
    cycles(4);
    stim = 1'b0;
    cycles(3);
    stim = 1'b1;
    cycles(2);
    stim = 1'b0;
    wait (!busy);
    cycles(6);
    check(connect_rises == 2, "stim while busy is ignored");

    // pd in each phase and in the gap lets the pulse finish, then parks with the code kept
    foreach (pd_offsets[index]) begin
      @(negedge clk);
      clear_log;
      pw = 8'd6;
      ipg = 8'd4;
      stim = 1'b1;
      cycles(pd_offsets[index]);
      pd = 1'b1;
      stim = 1'b0;
      wait (pd_a);
      check(connect_rises == 2 && connect_falls == 2 && in_cycles(connect_fall[1] - connect_rise[1]) == 6,
            $sformatf("pd %0d cycles after stim: pulse completes", pd_offsets[index]));
      check(trim == 6'd18 && cal_done, "pd in a pulse: code and cal_done kept");
      cycles(2);
      toggles = 0;
      cycles(10);
      check(toggles == 0, "clock gated in power-down");
      check(snk_en == 0 && src_en == 0 && !connect && !strobe && busy, "power-down outputs");
      @(negedge clk);
      #100;
      pd = 1'b0;
      #1;
      check(dut.clock_enable, "clock gate opens as pd falls");
      cycles(4);
      check(!pd_a, "pd_a released");
      clear_log;
      stim = 1'b1;
      cycles(2);
      stim = 1'b0;
      wait (!busy);
      check(connect_rises == 0, "stim right after wake-up is ignored");
      check(trim == 6'd18 && cal_done, "wake-up keeps the code without recalibrating");
    end

    // pd in each calibration step aborts it, and calibration reruns
    for (int step = 0; step <= 6; step++) begin
      balance = 40.6;
      reset_and_release;
      wait (snk_en == 4'hF);
      repeat (step) @(posedge strobe);
      cycles(1 + step % 5);
      pd = 1'b1;
      wait (pd_a);
      check(!cal_done && snk_en == 0 && src_en == 0 && !strobe,
            $sformatf("pd in calibration step %0d aborts it", step));
      cycles(20);
      @(negedge clk);
      pd = 1'b0;
      fork
        wait (cal_done);
        cycles(120);
      join_any
      disable fork;
      check(cal_done && trim == 6'd41, $sformatf("calibration reruns after pd in step %0d, code %0d", step, trim));
    end

    // reset released with pd high
    pd = 1'b1;
    reset_and_release;
    cycles(6);
    check(pd_a && !cal_done, "reset released with pd high parks");
    pd = 1'b0;
    fork
      wait (cal_done);
      cycles(120);
    join_any
    disable fork;
    check(cal_done && trim == 6'd41, "calibration after wake-up from reset");

    // ref_ok low holds calibration
    ref_follow = 1'b0;
    ref_ok = 1'b0;
    reset_and_release;
    cycles(100);
    check(!cal_done && snk_en == 0 && int_rst, "ref_ok low holds calibration");
    ref_ok = 1'b1;
    cycles(70);
    check(cal_done, "calibration starts once ref_ok is high");

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1);
    $finish;
  end

endmodule
