`timescale 1ns / 1ps

package ample_equations;

  localparam real ELECTRODE_CAPACITANCE = 100e-9;
  localparam real SHUNT_RESISTANCE = 10e6;
  localparam real ELECTRODE_TAU = SHUNT_RESISTANCE * ELECTRODE_CAPACITANCE;

  // first-order lag of the source mirror gate towards its target
  function automatic real lag_value(input real start, input real target, input real tau, input real duration);
    if (tau <= 0.0) return target;
    return target + (start - target) * $exp(-duration / tau);
  endfunction

  function automatic real lag_integral(input real start, input real target, input real tau, input real duration);
    if (tau <= 0.0) return target * duration;
    return target * duration + (start - target) * tau * (1.0 - $exp(-duration / tau));
  endfunction

  // voltage on the 100 nF after duration, fed with settled + excess * exp(-t / tau)
  // The 1 kOhm series resistor does not enter, because the stimulator is a current source.
  function automatic real electrode_step(input real voltage, input real settled, input real excess,
                                         input real tau, input real duration);
    real decay;
    decay = $exp(-duration / ELECTRODE_TAU);
    electrode_step = voltage * decay + settled * SHUNT_RESISTANCE * (1.0 - decay);
    if (tau > 0.0)
      electrode_step += excess / ELECTRODE_CAPACITANCE * ($exp(-duration / tau) - decay)
          / (1.0 / ELECTRODE_TAU - 1.0 / tau);
  endfunction

  function automatic real edge_step(input real voltage, input real charge);
    return voltage + charge / ELECTRODE_CAPACITANCE;
  endfunction

endpackage

module ample_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       stim,
    input  logic [3:0] amp,
    input  logic [7:0] pw,
    input  logic [7:0] ipg,
    input  logic       ref_ok,
    output logic       cal_done,
    output logic       busy,
    output logic [5:0] trim,
    output real        elec_current,
    output real        elec_voltage
);
  import ample_equations::*;

  // parameters at amp 15, set by a bench or read with load_parameters
  real source_current[64];
  real sink_current = 125e-6;
  real comp_offset = 0.0;
  real gate_tau = 0.0;
  real edge_charge_sink = 0.0;
  real edge_charge_source = 0.0;
  real integrator_capacitance = 5e-12;
  real window_charge = 0.0;
  real drift_current = 0.0;
  real drift_tau = 1e-6;

  // state
  real gate_current = 0.0;
  real integrator = 0.0;
  real capacitor = 0.0;
  real delivered_charge = 0.0;
  real last_time = 0.0;
  real release_time = 0.0;
  logic comp = 1'b0;

  logic [3:0] snk_en, src_en;
  logic connect, int_rst, strobe, pd_a;

  initial for (int code = 0; code < 64; code++) source_current[code] = 125e-6 * (0.92 + 0.0025 * code);

  ample_ctrl control (
      .clk, .rst_n, .pd, .stim, .amp, .pw, .ipg, .comp, .ref_ok,
      .cal_done, .busy, .trim, .snk_en, .src_en, .connect, .int_rst, .strobe, .pd_a
  );

  // values held since the last event
  logic [5:0] held_code = 6'd32;
  real held_source = 0.0;
  real held_sink = 0.0;
  logic held_reset = 1'b1;
  logic held_connect = 1'b0;
  logic held_strobe = 1'b0;
  logic held_parked = 1'b0;

  function automatic real fraction(input logic [3:0] enable);
    if ($isunknown(enable)) return 0.0;
    return enable / 15.0;
  endfunction

  function automatic real gate_target();
    if (held_parked) return 0.0;
    return source_current[held_code];
  endfunction

  // carry every state from the last event to now with the held inputs
  task automatic advance();
    real now, duration, target, source_charge, net_charge;
    now = $realtime * 1e-9;
    duration = now - last_time;
    if (duration > 0.0) begin
      target = gate_target();
      source_charge = held_source * lag_integral(gate_current, target, gate_tau, duration);
      net_charge = source_charge - held_sink * sink_current * duration;
      // the net current settles slowly after power-up, which the calibration windows still see
      if (held_source > 0.0 && held_sink > 0.0)
        net_charge += drift_current * drift_tau * ($exp(-(last_time - release_time) / drift_tau)
                                                   - $exp(-(now - release_time) / drift_tau));
      if (held_connect) begin
        capacitor = electrode_step(capacitor, held_source * target - held_sink * sink_current,
                                   held_source * (gate_current - target), gate_tau, duration);
        delivered_charge += net_charge;
      end else begin
        capacitor = electrode_step(capacitor, 0.0, 0.0, 0.0, duration);
        if (!held_reset) integrator += net_charge / integrator_capacitance;
      end
      gate_current = lag_value(gate_current, target, gate_tau, duration);
    end
    if (held_reset) integrator = 0.0;
    last_time = now;
  endtask

  // one event: advance, act on edges, then hold the new inputs
  always @(trim, src_en, snk_en, int_rst, connect, strobe, pd_a, clk) begin
    advance();

    if (strobe === 1'b1 && !held_strobe) comp = integrator > comp_offset;

    // A window on transistors gathers a small fixed charge beyond the DC currents, so it is placed on
    // the integrator as the reset opens.
    if (held_reset && int_rst === 1'b0 && connect !== 1'b1) integrator = window_charge / integrator_capacitance;

    // edge charge of the phase that ends; a sink phase has its segments on
    if (held_connect && connect !== 1'b1) begin
      if (held_sink > 0.0) begin
        capacitor = edge_step(capacitor, edge_charge_sink);
        delivered_charge += edge_charge_sink;
      end else begin
        capacitor = edge_step(capacitor, edge_charge_source);
        delivered_charge += edge_charge_source;
      end
    end

    held_code    = $isunknown(trim) ? 6'd32 : trim;
    held_source  = fraction(src_en);
    held_sink    = fraction(snk_en);
    held_reset   = int_rst !== 1'b0;
    held_connect = connect === 1'b1;
    held_strobe  = strobe === 1'b1;
    held_parked  = pd_a === 1'b1;

    elec_voltage = capacitor;
    elec_current = held_connect ? held_source * gate_current - held_sink * sink_current : 0.0;
  end

  always @(posedge rst_n) release_time = $realtime * 1e-9;

  initial begin
    elec_voltage = 0.0;
    elec_current = 0.0;
  end

  // lines of "name value"; an unknown name or a missing current stops the run
  task automatic load_parameters(input string path);
    int file, code, count;
    string name, digits;
    real value;
    bit found[64];
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "ample_model: cannot open %s", path);
    foreach (found[code]) found[code] = 0;
    while (!$feof(file)) begin
      count = $fscanf(file, "%s %f\n", name, value);
      if (count == -1) break;
      if (count != 2) $fatal(1, "ample_model: unreadable line in %s", path);
      if (name.substr(0, 14) == "source_current_" && name.len() > 15) begin
        digits = name.substr(15, name.len() - 1);
        code = digits.atoi();
        if (code < 0 || code > 63) $fatal(1, "ample_model: no code %0d", code);
        source_current[code] = value;
        found[code] = 1;
      end else if (name == "sink_current") sink_current = value;
      else if (name == "comp_offset") comp_offset = value;
      else if (name == "gate_tau") gate_tau = value;
      else if (name == "edge_charge_sink") edge_charge_sink = value;
      else if (name == "edge_charge_source") edge_charge_source = value;
      else if (name == "integrator_capacitance") integrator_capacitance = value;
      else if (name == "window_charge") window_charge = value;
      else if (name == "drift_current") drift_current = value;
      else if (name == "drift_tau") drift_tau = value;
      else $fatal(1, "ample_model: unknown parameter %s in %s", name, path);
    end
    $fclose(file);
    foreach (found[code]) if (!found[code]) $fatal(1, "ample_model: %s has no source_current_%0d", path, code);
  endtask

endmodule
