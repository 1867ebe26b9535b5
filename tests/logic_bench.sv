`timescale 1ns / 1ps

module logic_bench;

  localparam real PERIOD = 1000.0;
  localparam real FULL_SCALE = 125e-6;
  localparam real LSB = FULL_SCALE / 400.0;
  localparam real THRESHOLD = 1e-6;
  localparam real QUIET = 1e-9;
  localparam int WAKE = 5;
  localparam int CYCLE_LIMIT = 200000;
  localparam int MAX_PHASES = 8;

  // balance this far from a half code, in LSB
  localparam real MARGIN = 0.05;

  // case counts, summed into the plan
  localparam int CODE_CASES = 2 * 63 + 8;
  localparam int SHAPES = 10;
  localparam int SHORT_GAPS = 3;
  localparam int CHANGE_OFFSETS = 13;
  localparam int CHANGE_CASES = 2 * CHANGE_OFFSETS;
  localparam int BUSY_OFFSETS = 11;
  localparam int EARLY_STIM_OFFSETS = 8;
  localparam int CAL_PD_OFFSETS = 58;
  localparam int PULSE_PD_OFFSETS = 17;
  localparam int REF_STEP_CASES = 7;
  localparam int RESET_OFFSETS = 16;
  localparam int PLANNED = CODE_CASES + 1 + SHAPES + SHORT_GAPS + CHANGE_CASES + BUSY_OFFSETS + 2
                           + EARLY_STIM_OFFSETS + CAL_PD_OFFSETS + 1 + PULSE_PD_OFFSETS + 1 + REF_STEP_CASES + 4 + RESET_OFFSETS;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic pd = 1'b0;
  logic stim = 1'b0;
  logic [3:0] amp = 4'd15;
  logic [7:0] pw = 8'd5;
  logic [7:0] ipg = 8'd3;
  logic ref_ok = 1'b1;
  logic cal_done, busy;
  logic [5:0] trim;
  real elec_current, elec_voltage;

  ample_model model (.*);

  always #(PERIOD / 2) clk = !clk;

  int cycle_count = 0;
  always @(posedge clk)
    if (++cycle_count > CYCLE_LIMIT) $fatal(1, "logic_bench: cycle limit of %0d reached", CYCLE_LIMIT);

  // tally
  int checks = 0;
  int failures = 0;
  int cases = 0;
  string case_name = "";

  task automatic start_case(input string name);
    cases++;
    case_name = name;
  endtask

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("miss: %s: %s", case_name, what);
    end
  endtask

  // reference
  // ref_ok falls once the controller parks and rises WAKE cycles after pd falls, as the bias does.
  bit reference_follows = 1'b1;
  int wake_count = 0;
  always @(posedge clk)
    if (reference_follows) begin
      if (model.control.pd_a) begin
        ref_ok <= 1'b0;
        wake_count = 0;
      end else if (!ref_ok && !pd) begin
        wake_count++;
        if (wake_count >= WAKE) ref_ok <= 1'b1;
      end
    end

  real ref_rise_time = 0.0;
  always @(posedge ref_ok) ref_rise_time = $realtime;

  // phases seen on the electrode
  real phase_start[MAX_PHASES];
  real phase_stop[MAX_PHASES];
  real phase_low[MAX_PHASES];
  real phase_high[MAX_PHASES];
  real phase_charge[MAX_PHASES];
  int phase_sign[MAX_PHASES];
  int phase_count = 0;
  int sign_now = 0;
  real peak_current = 0.0;
  real last_current = 0.0;
  real last_change = 0.0;

  function automatic int sign_of(input real current);
    if (current > THRESHOLD) return 1;
    if (current < -THRESHOLD) return -1;
    return 0;
  endfunction

  always @(elec_current) begin
    int sign_new;
    sign_new = sign_of(elec_current);
    if ((elec_current > 0 ? elec_current : -elec_current) > peak_current)
      peak_current = elec_current > 0 ? elec_current : -elec_current;
    if (sign_now != 0 && phase_count < MAX_PHASES)
      phase_charge[phase_count] += last_current * ($realtime - last_change) * 1e-9;
    last_current = elec_current;
    last_change = $realtime;
    if (sign_new != sign_now && sign_now != 0 && phase_count < MAX_PHASES) phase_stop[phase_count++] = $realtime;
    if (sign_new != sign_now && sign_new != 0 && phase_count < MAX_PHASES) begin
      phase_sign[phase_count] = sign_new;
      phase_start[phase_count] = $realtime;
      phase_low[phase_count] = elec_current;
      phase_high[phase_count] = elec_current;
      phase_charge[phase_count] = 0.0;
    end else if (sign_new != 0 && phase_count < MAX_PHASES) begin
      if (elec_current < phase_low[phase_count]) phase_low[phase_count] = elec_current;
      if (elec_current > phase_high[phase_count]) phase_high[phase_count] = elec_current;
    end
    sign_now = sign_new;
  end

  // segment enables inside the model
  real sink_off_time = 0.0;
  real source_on_time = 0.0;
  always @(model.snk_en) if (model.snk_en == 4'd0) sink_off_time = $realtime;
  always @(model.src_en) if (model.src_en != 4'd0) source_on_time = $realtime;

  task automatic clear_log;
    phase_count = 0;
    peak_current = sign_now == 0 ? 0.0 : FULL_SCALE;
  endtask

  function automatic int in_cycles(input real span);
    return $rtoi(span / PERIOD + 0.5);
  endfunction

  // inputs change 1 ns after a rising edge, never on it
  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
    #1;
  endtask

  int done_edges = 0;
  task automatic wait_done(input int limit, output bit done);
    done = 1'b0;
    for (done_edges = 0; done_edges < limit && !done;) begin
      @(posedge clk);
      done_edges++;
      #1 done = cal_done;
    end
  endtask

  task automatic wait_busy(input int limit, output bit seen);
    seen = 1'b0;
    for (int cycle = 0; cycle < limit && !seen; cycle++) begin
      @(posedge clk);
      #1 seen = busy;
    end
  endtask

  task automatic wait_ref(input bit level, input int limit, output bit seen);
    seen = 1'b0;
    for (int cycle = 0; cycle < limit && !seen; cycle++) begin
      @(posedge clk);
      #1 seen = ref_ok == level;
    end
  endtask

  task automatic wait_idle(input int limit, output bit idle);
    idle = 1'b0;
    for (int cycle = 0; cycle < limit && !idle; cycle++) begin
      @(posedge clk);
      #1 idle = !busy;
    end
  endtask

  // source and sink tables
  function automatic int nearest_code(input real balance);
    if (balance <= 0.0) return 0;
    if (balance >= 63.0) return 63;
    return $rtoi(balance + 0.5);
  endfunction

  task automatic load_table(input real balance, input real offset);
    model.sink_current = FULL_SCALE;
    for (int code = 0; code < 64; code++) model.source_current[code] = FULL_SCALE + (code - balance) * LSB;
    model.comp_offset = offset;
    model.gate_tau = 0.0;
    model.edge_charge_sink = 0.0;
    model.edge_charge_source = 0.0;
  endtask

  // reset released mid-cycle, away from both clock edges
  real release_time = 0.0;
  task automatic reset_and_release;
    rst_n = 1'b0;
    stim = 1'b0;
    cycles(3);
    @(negedge clk);
    #200;
    rst_n = 1'b1;
    release_time = $realtime;
  endtask

  int calibration_edges = 0;
  task automatic calibrate(input real balance, input real offset, input int expected);
    bit done;
    int elapsed;
    load_table(balance, offset);
    reset_and_release;
    clear_log;
    wait_done(100, done);
    calibration_edges = done_edges;
    elapsed = in_cycles($realtime - release_time);
    check(done, "cal_done rises");
    check(trim == expected[5:0], $sformatf("final code %0d, expected %0d", trim, expected));
    check(elapsed <= 60, $sformatf("calibration took %0d cycles", elapsed));
    check(peak_current < QUIET, "no current reaches the electrode during calibration");
    cycles(2);
    check(!busy, "busy falls with cal_done");
  endtask

  // pulse checks
  function automatic bit near(input real value, input real target);
    real error;
    error = value - target;
    if (error < 0) error = -error;
    return error <= 1e-3 * (target < 0 ? -target : target) + 1e-9;
  endfunction

  task automatic check_pulse(input int level, input int width, input int gap);
    int gap_run;
    real sink_level, source_level;
    gap_run = gap < 3 ? 3 : gap;
    sink_level = -FULL_SCALE * level / 15.0;
    source_level = model.source_current[trim] * level / 15.0;
    if (level == 0) begin
      check(phase_count == 0, $sformatf("amp 0 gave %0d phases", phase_count));
      return;
    end
    check(phase_count == 2, $sformatf("%0d phases, expected 2", phase_count));
    if (phase_count < 2) return;
    check(phase_sign[0] == -1 && phase_sign[1] == 1, "cathodic phase first");
    check(in_cycles(phase_stop[0] - phase_start[0]) == width,
          $sformatf("cathodic width %0d, expected %0d", in_cycles(phase_stop[0] - phase_start[0]), width));
    check(in_cycles(phase_stop[1] - phase_start[1]) == width,
          $sformatf("anodic width %0d, expected %0d", in_cycles(phase_stop[1] - phase_start[1]), width));
    check(in_cycles(phase_start[1] - phase_stop[0]) == gap_run,
          $sformatf("gap %0d, expected %0d", in_cycles(phase_start[1] - phase_stop[0]), gap_run));
    check(near(phase_low[0], sink_level) && near(phase_high[0], sink_level),
          $sformatf("cathodic current %0.3f to %0.3f uA, expected %0.3f", phase_low[0] * 1e6, phase_high[0] * 1e6,
                    sink_level * 1e6));
    check(near(phase_low[1], source_level) && near(phase_high[1], source_level),
          $sformatf("anodic current %0.3f to %0.3f uA, expected %0.3f", phase_low[1] * 1e6, phase_high[1] * 1e6,
                    source_level * 1e6));
  endtask

  task automatic pulse(input int level, input int width, input int gap);
    bit idle;
    @(negedge clk);
    clear_log;
    amp = level[3:0];
    pw = width[7:0];
    ipg = gap[7:0];
    stim = 1'b1;
    cycles(2);
    stim = 1'b0;
    wait_idle(2 * width + gap + 20, idle);
    check(idle, "busy falls after the pulse");
    cycles(3);
    check_pulse(level, width, gap);
  endtask

  // the standard pulse for the mode cases
  localparam int LEVEL = 6;
  localparam int WIDTH = 3;
  localparam int GAP = 3;

  int shape_level[SHAPES] = '{15, 9, 1, 4, 7, 15, 2, 11, 0, 15};
  int shape_width[SHAPES] = '{5, 1, 1, 2, 3, 3, 8, 255, 4, 1};
  int shape_gap[SHAPES] = '{3, 0, 1, 2, 0, 1, 7, 255, 3, 255};
  int short_gap[SHORT_GAPS] = '{0, 1, 2};
  real end_balance[6] = '{-0.4, 0.3, -12.0, 62.7, 63.4, 75.0};
  int early_stim[EARLY_STIM_OFFSETS] = '{48, 39, 30, 21, 12, 3, 1, 0};

  initial begin
    bit done, idle, seen, busy_seen, done_at_pd;
    int phases_before;
    logic [5:0] code_before;

    $display("planned = %0d", PLANNED);
    #1;

    // final codes over the range, balance either side of each half code
    for (int half = 0; half < 63; half++)
      for (int side = 0; side < 2; side++) begin
        real balance;
        balance = half + 0.5 + (side == 0 ? -MARGIN : MARGIN);
        start_case($sformatf("balance %0.2f", balance));
        calibrate(balance, 0.0, nearest_code(balance));
      end

    // both ends
    foreach (end_balance[index]) begin
      start_case($sformatf("balance %0.2f", end_balance[index]));
      calibrate(end_balance[index], 0.0, nearest_code(end_balance[index]));
    end

    // comparator stuck at either sign
    start_case("comparator stuck at source weak");
    calibrate(32.0, 1e3, 63);
    start_case("comparator stuck at source strong");
    calibrate(32.0, -1e3, 0);

    // pulse shapes, including ipg below 3 and amp 0
    start_case("calibration before the pulses");
    calibrate(18.4, 0.0, 18);
    foreach (shape_level[index]) begin
      start_case($sformatf("pulse amp %0d pw %0d ipg %0d", shape_level[index], shape_width[index], shape_gap[index]));
      pulse(shape_level[index], shape_width[index], shape_gap[index]);
    end

    // A gap of 2 would turn the sink off while the source settles, which costs the anodic phase charge
    // on transistors but not in the model, so the order of the enables is checked as well.
    foreach (short_gap[index]) begin
      real anodic_charge;
      start_case($sformatf("ipg %0d runs as 3", short_gap[index]));
      pulse(15, 5, short_gap[index]);
      anodic_charge = model.source_current[trim] * 5 * PERIOD * 1e-9;
      if (phase_count == 2) begin
        check(near(phase_charge[1], anodic_charge),
              $sformatf("anodic charge %0.2f pC, expected %0.2f", phase_charge[1] * 1e12, anodic_charge * 1e12));
        check(in_cycles(phase_start[1] - sink_off_time) == 2,
              $sformatf("sink off %0d cycles before the anodic phase, expected 2", in_cycles(phase_start[1] - sink_off_time)));
        check(in_cycles(phase_start[1] - source_on_time) == 2,
              $sformatf("source on %0d cycles before the anodic phase, expected 2", in_cycles(phase_start[1] - source_on_time)));
      end
    end

    // amp, pw and ipg changed during a pulse, at every cycle of it
    for (int shrink = 0; shrink < 2; shrink++)
      for (int offset = 0; offset < CHANGE_OFFSETS; offset++) begin
        int new_level, new_width, new_gap;
        string change;
        new_level = shrink ? 1 : 15 - LEVEL;
        new_width = shrink ? 1 : WIDTH + 4;
        new_gap = shrink ? 0 : GAP + 3;
        change = shrink ? "lowered" : "raised";
        start_case($sformatf("inputs %s %0d cycles into a pulse", change, offset));
        @(negedge clk);
        clear_log;
        amp = LEVEL;
        pw = WIDTH;
        ipg = GAP;
        stim = 1'b1;
        wait_busy(10, busy_seen);
        check(busy_seen, "busy rises");
        stim = 1'b0;
        repeat (offset) @(negedge clk);
        @(negedge clk);
        amp = new_level[3:0];
        pw = new_width[7:0];
        ipg = new_gap[7:0];
        wait_idle(40, idle);
        check(idle, "busy falls after the pulse");
        cycles(3);
        check_pulse(LEVEL, WIDTH, GAP);
        pulse(new_level, new_width, new_gap);
      end

    // stim again while busy
    for (int offset = 1; offset <= BUSY_OFFSETS; offset++) begin
      start_case($sformatf("stim again %0d.5 cycles after busy rises", offset));
      @(negedge clk);
      clear_log;
      amp = LEVEL;
      pw = WIDTH;
      ipg = GAP;
      stim = 1'b1;
      wait_busy(10, busy_seen);
      check(busy_seen, "busy rises");
      @(negedge clk);
      stim = 1'b0;
      repeat (offset) @(negedge clk);
      stim = 1'b1;
      cycles(2);
      @(negedge clk);
      stim = 1'b0;
      wait_idle(40, idle);
      cycles(10);
      check(idle && !busy, "busy falls once");
      check_pulse(LEVEL, WIDTH, GAP);
    end

    start_case("stim held high across the end of a pulse");
    @(negedge clk);
    clear_log;
    stim = 1'b1;
    wait_busy(10, busy_seen);
    wait_idle(40, idle);
    cycles(5);
    stim = 1'b0;
    cycles(10);
    check(busy_seen && idle, "busy rises and falls");
    check_pulse(LEVEL, WIDTH, GAP);

    start_case("pw 0 starts no pulse");
    @(negedge clk);
    clear_log;
    busy_seen = 1'b0;
    pw = 8'd0;
    stim = 1'b1;
    for (int cycle = 0; cycle < 12; cycle++) begin
      @(posedge clk);
      #1 busy_seen |= busy;
      if (cycle == 2) stim = 1'b0;
    end
    check(!busy_seen, "busy stays low");
    check(phase_count == 0 && peak_current < QUIET, "no current");
    pw = WIDTH;

    // stim before cal_done
    foreach (early_stim[index]) begin
      start_case($sformatf("stim %0d.5 cycles before cal_done", early_stim[index]));
      load_table(40.3, 0.0);
      reset_and_release;
      clear_log;
      repeat (calibration_edges - early_stim[index] - 1) @(posedge clk);
      @(negedge clk);
      stim = 1'b1;
      cycles(2);
      stim = 1'b0;
      wait_done(100, done);
      cycles(20);
      check(done && trim == 6'd40, $sformatf("calibration ends on code %0d", trim));
      check(phase_count == 0 && peak_current < QUIET, "no current reaches the electrode");
    end

    // pd at every cycle of a calibration
    for (int offset = 0; offset < CAL_PD_OFFSETS; offset++) begin
      start_case($sformatf("pd %0d cycles after reset release", offset));
      load_table(45.6, 0.0);
      reset_and_release;
      clear_log;
      cycles(offset);
      @(negedge clk);
      pd = 1'b1;
      cycles(3);
      #1 done_at_pd = cal_done;
      code_before = trim;
      cycles(30);
      check(cal_done == done_at_pd, "cal_done holds while pd is high");
      check(busy, "busy is high in power-down");
      check(!ref_ok, "controller parks");
      @(negedge clk);
      pd = 1'b0;
      wait_ref(1'b1, 20, seen);
      wait_done(100, done);
      check(done && trim == 6'd46, $sformatf("calibration after wake-up ends on code %0d", trim));
      if (!done_at_pd)
        check(in_cycles($realtime - ref_rise_time) >= 52,
              $sformatf("calibration reruns in full (%0d cycles after ref_ok)", in_cycles($realtime - ref_rise_time)));
      else check(trim == code_before, "completed calibration is kept");
      wait_idle(20, idle);
      check(idle && in_cycles($realtime - ref_rise_time) >= 10, "busy falls 10 cycles after ref_ok");
      check(phase_count == 0 && peak_current < QUIET, "no current reaches the electrode");
    end

    // pd at every cycle of a pulse, released on the cycle before stim
    start_case("calibration before pd in pulses");
    calibrate(18.4, 0.0, 18);
    for (int offset = 0; offset < PULSE_PD_OFFSETS; offset++) begin
      bit started;
      start_case($sformatf("pd %0d cycles after stim", offset));
      @(negedge clk);
      clear_log;
      amp = LEVEL;
      pw = WIDTH;
      ipg = GAP;
      stim = 1'b1;
      started = 1'b0;
      for (int cycle = 0; cycle < offset; cycle++) begin
        @(negedge clk);
        started |= busy;
        if (cycle == 1) stim = 1'b0;
      end
      started |= busy;
      pd = 1'b1;
      if (offset < 2) repeat (2 - offset) @(negedge clk);
      stim = 1'b0;
      wait_ref(1'b0, 40, seen);
      check(seen, "controller parks");
      cycles(5);
      if (started || phase_count != 0) check_pulse(LEVEL, WIDTH, GAP);
      check(cal_done && trim == 6'd18, "pd in a pulse keeps cal_done and the code");
      check(busy, "busy is high in power-down");
      phases_before = phase_count;
      @(negedge clk);
      pd = 1'b0;
      @(negedge clk);
      stim = 1'b1;
      cycles(2);
      stim = 1'b0;
      wait_ref(1'b1, 20, seen);
      wait_idle(40, idle);
      check(idle && in_cycles($realtime - ref_rise_time) >= 10,
            $sformatf("busy falls %0d cycles after ref_ok", in_cycles($realtime - ref_rise_time)));
      cycles(3);
      check(phase_count == phases_before, "stim on the cycle after wake-up is ignored");
      pulse(LEVEL, WIDTH, GAP);
    end

    start_case("reset released with pd high");
    pd = 1'b1;
    load_table(45.6, 0.0);
    reset_and_release;
    clear_log;
    cycles(20);
    check(!cal_done && busy, "no calibration while pd is high");
    @(negedge clk);
    pd = 1'b0;
    wait_done(100, done);
    check(done && trim == 6'd46, $sformatf("calibration after wake-up ends on code %0d", trim));
    check(phase_count == 0 && peak_current < QUIET, "no current reaches the electrode");

    // ref_ok falling in each calibration step: calibration runs to its end
    reference_follows = 1'b0;
    for (int step = 0; step < REF_STEP_CASES; step++) begin
      start_case($sformatf("ref_ok low in calibration step %0d", step));
      load_table(27.45, 0.0);
      ref_ok = 1'b1;
      reset_and_release;
      cycles(14 + 6 * step + 2);
      @(negedge clk);
      ref_ok = 1'b0;
      cycles(3);
      ref_ok = 1'b1;
      wait_done(100, done);
      check(done && trim == 6'd27, $sformatf("calibration ends on code %0d", trim));
      check(in_cycles($realtime - release_time) <= 60, "calibration runs to its end without a restart");
    end

    start_case("ref_ok low at reset release");
    load_table(27.45, 0.0);
    ref_ok = 1'b0;
    reset_and_release;
    clear_log;
    cycles(80);
    check(!cal_done && busy, "ref_ok low keeps cal_done low");
    check(peak_current < QUIET, "no current reaches the electrode");
    @(negedge clk);
    ref_ok = 1'b1;
    wait_done(100, done);
    check(done && trim == 6'd27, $sformatf("calibration ends on code %0d", trim));
    check(in_cycles($realtime - ref_rise_time) >= 52,
          $sformatf("cal_done %0d cycles after ref_ok", in_cycles($realtime - ref_rise_time)));

    start_case("ref_ok falling in the wait");
    ref_ok = 1'b1;
    reset_and_release;
    cycles(8);
    @(negedge clk);
    ref_ok = 1'b0;
    cycles(2);
    ref_ok = 1'b1;
    wait_done(100, done);
    check(done && in_cycles($realtime - ref_rise_time) >= 52,
          $sformatf("cal_done %0d cycles after ref_ok", in_cycles($realtime - ref_rise_time)));

    start_case("ref_ok falling in a phase");
    @(negedge clk);
    clear_log;
    amp = LEVEL;
    pw = WIDTH;
    ipg = GAP;
    stim = 1'b1;
    wait_busy(10, busy_seen);
    check(busy_seen, "busy rises");
    stim = 1'b0;
    cycles(4);
    ref_ok = 1'b0;
    wait_idle(40, idle);
    cycles(3);
    check_pulse(LEVEL, WIDTH, GAP);
    check(cal_done && trim == 6'd27, "cal_done and the code are kept");
    ref_ok = 1'b1;

    start_case("ref_ok falling in the wake-up wait");
    reference_follows = 1'b1;
    @(negedge clk);
    pd = 1'b1;
    wait_ref(1'b0, 20, seen);
    cycles(4);
    @(negedge clk);
    pd = 1'b0;
    wait_ref(1'b1, 20, seen);
    reference_follows = 1'b0;
    cycles(6);
    @(negedge clk);
    ref_ok = 1'b0;
    cycles(2);
    ref_ok = 1'b1;
    wait_idle(40, idle);
    check(idle && in_cycles($realtime - ref_rise_time) >= 10,
          $sformatf("busy falls %0d cycles after ref_ok", in_cycles($realtime - ref_rise_time)));
    reference_follows = 1'b1;

    // reset asserted at every cycle of a pulse
    for (int offset = 0; offset < RESET_OFFSETS; offset++) begin
      start_case($sformatf("rst_n asserted %0d cycles after stim", offset));
      load_table(18.4, 0.0);
      @(negedge clk);
      amp = LEVEL;
      pw = WIDTH;
      ipg = GAP;
      stim = 1'b1;
      cycles(offset);
      #250;
      rst_n = 1'b0;
      stim = 1'b0;
      #50;
      check(elec_current == 0.0, "current stops with the reset");
      phase_count = 0;
      peak_current = elec_current > 0 ? elec_current : -elec_current;
      cycles(4);
      @(negedge clk);
      #200;
      rst_n = 1'b1;
      wait_done(100, done);
      cycles(20);
      check(done && trim == 6'd18, $sformatf("calibration after the reset ends on code %0d", trim));
      check(peak_current < QUIET && phase_count == 0, "no current reaches the electrode afterwards");
    end

    $display("checks = %0d", checks);
    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
