module ample_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       stim,
    input  logic [3:0] amp,
    input  logic [7:0] pw,
    input  logic [7:0] ipg,
    input  logic       comp,
    input  logic       ref_ok,
    output logic       cal_done,
    output logic       busy,
    output logic [5:0] trim,
    output logic [3:0] snk_en,
    output logic [3:0] src_en,
    output logic       connect,
    output logic       int_rst,
    output logic       strobe,
    output logic       pd_a
);

  typedef enum logic [3:0] {
    WAIT_REF,
    CALIBRATE,
    READY,
    SINK_SETTLE,
    SINK_PHASE,
    GAP,
    SOURCE_PHASE,
    SOURCE_TAIL,
    PARKED
  } mode_t;

  localparam logic [5:0] MID_CODE = 6'd32;
  localparam logic [2:0] ROUND_STEP = 3'd6;
  localparam logic [2:0] FINAL_STEP = 3'd7;

  mode_t mode;
  logic [7:0] count;
  logic [2:0] cal_step;
  logic [2:0] cal_cycle;
  logic [3:0] amp_held;
  logic [7:0] width_held;
  logic [7:0] gap_held;

  // root clock gate
  // The enable uses the raw pd, so the gate opens as soon as pd falls. pd_a
  // is a flop on the gated clock and cannot fall while the clock is stopped.
  logic clock_enable;
  logic gated_clock;

  assign clock_enable = !(pd_a && pd);

  sky130_fd_sc_hd__dlclkp_4 clock_gate (
      .CLK (clk),
      .GATE(clock_enable),
      .GCLK(gated_clock)
  );

  // reset release
  logic [1:0] reset_pipe;
  logic reset_n;

  always_ff @(posedge gated_clock or negedge rst_n)
    if (!rst_n) reset_pipe <= 2'b00;
    else reset_pipe <= {reset_pipe[0], 1'b1};

  assign reset_n = reset_pipe[1];

  // input synchronisers
  logic [1:0] pd_pipe;
  logic [1:0] ref_pipe;
  logic [2:0] stim_pipe;
  logic [1:0] ready_pipe;
  logic pd_sync;
  logic ref_sync;
  logic stim_rise;

  always_ff @(posedge gated_clock or negedge rst_n)
    if (!rst_n) begin
      pd_pipe   <= 2'b00;
      ref_pipe  <= 2'b00;
      stim_pipe <= 3'b000;
      ready_pipe <= 2'b00;
    end else begin
      pd_pipe   <= {pd_pipe[0], pd};
      ref_pipe  <= {ref_pipe[0], ref_ok};
      stim_pipe <= {stim_pipe[1:0], stim};
      ready_pipe <= {ready_pipe[0], cal_done && !busy};
    end

  // A stim edge reaches READY two cycles after it is sampled. ready_pipe
  // delays the ready state by the same two cycles, so an edge sampled while
  // busy or before cal_done is dropped instead of starting a late pulse.
  assign pd_sync   = pd_pipe[1];
  assign ref_sync  = ref_pipe[1];
  assign stim_rise = stim_pipe[1] && !stim_pipe[2] && ready_pipe[1];

  // dual-edge outputs
  // trim and int_rst change on both clock edges. Each is the xor of a
  // rising-edge and a falling-edge flop, and only one of the pair toggles at
  // any edge, so the output has no glitch.
  logic [5:0] trim_rise;
  logic [5:0] trim_fall;
  logic reset_rise;
  logic reset_fall;

  assign trim    = trim_rise ^ trim_fall;
  assign int_rst = reset_rise ^ reset_fall;

  // search decision
  logic [5:0] decided_bit;
  logic [5:0] trial_bit;
  logic [5:0] next_code;

  always_comb begin
    decided_bit = (cal_step >= 3'd1 && cal_step <= ROUND_STEP) ? 6'b100000 >> (cal_step - 3'd1) : 6'b000000;
    trial_bit   = (cal_step < ROUND_STEP) ? 6'b100000 >> cal_step : 6'b000000;
    if (cal_step == 3'd0) next_code = MID_CODE;
    else if (cal_step == FINAL_STEP) next_code = comp ? trim : trim + 6'd1;
    else next_code = (comp ? trim & ~decided_bit : trim) | trial_bit;
  end

  // decision on the falling edge
  always_ff @(negedge gated_clock or negedge reset_n)
    if (!reset_n) begin
      trim_fall  <= 6'b000000;
      reset_fall <= 1'b0;
    end else if (mode == CALIBRATE && cal_cycle == 3'd1) begin
      trim_fall  <= next_code ^ trim_rise;
      reset_fall <= !reset_rise;
    end

  // sequencer on the rising edge
  always_ff @(posedge gated_clock or negedge reset_n)
    if (!reset_n) begin
      mode       <= WAIT_REF;
      count      <= 8'd0;
      cal_step   <= 3'd0;
      cal_cycle  <= 3'd1;
      amp_held   <= 4'd0;
      width_held <= 8'd0;
      gap_held   <= 8'd3;
      trim_rise  <= MID_CODE;
      reset_rise <= 1'b1;
      cal_done   <= 1'b0;
      busy       <= 1'b1;
      snk_en     <= 4'd0;
      src_en     <= 4'd0;
      connect    <= 1'b0;
      strobe     <= 1'b0;
      pd_a       <= 1'b0;
    end else begin
      case (mode)
        // The mirrors turn on during the wait, because their own turn-on
        // recovery lasts several microseconds and would bias the first window.
        WAIT_REF:
          if (pd_sync) begin
            mode   <= PARKED;
            snk_en <= 4'd0;
            src_en <= 4'd0;
          end else if (!ref_sync) begin
            count  <= 8'd0;
            snk_en <= 4'd0;
            src_en <= 4'd0;
          end else begin
            if (!cal_done) begin
              snk_en <= 4'b1111;
              src_en <= 4'b1111;
            end
            if (count != 8'd9) count <= count + 8'd1;
            else if (cal_done) begin
              mode <= READY;
              busy <= 1'b0;
            end else begin
              mode      <= CALIBRATE;
              cal_step  <= 3'd0;
              cal_cycle <= 3'd1;
            end
          end

        CALIBRATE:
          if (pd_sync) begin
            mode       <= PARKED;
            snk_en     <= 4'd0;
            src_en     <= 4'd0;
            strobe     <= 1'b0;
            reset_rise <= !reset_fall;
          end else
            case (cal_cycle)
              3'd1: begin
                strobe    <= 1'b0;
                cal_cycle <= 3'd2;
                if (cal_step == FINAL_STEP || (cal_step == ROUND_STEP && trim == 6'd63)) begin
                  mode     <= READY;
                  cal_done <= 1'b1;
                  busy     <= 1'b0;
                  snk_en   <= 4'd0;
                  src_en   <= 4'd0;
                end
              end
              3'd2: begin
                reset_rise <= reset_fall;
                cal_cycle  <= 3'd3;
              end
              3'd3: begin
                if (cal_step == ROUND_STEP) trim_rise <= (trim + 6'd1) ^ trim_fall;
                cal_cycle <= 3'd4;
              end
              3'd4: cal_cycle <= 3'd5;
              3'd5: begin
                if (cal_step == ROUND_STEP) trim_rise <= (trim - 6'd1) ^ trim_fall;
                cal_cycle <= 3'd6;
              end
              default: begin
                strobe    <= 1'b1;
                cal_step  <= cal_step + 3'd1;
                cal_cycle <= 3'd1;
              end
            endcase

        READY:
          if (pd_sync) begin
            mode <= PARKED;
            busy <= 1'b1;
          end else if (stim_rise && pw != 8'd0) begin
            mode       <= SINK_SETTLE;
            busy       <= 1'b1;
            amp_held   <= amp;
            width_held <= pw;
            // A gap of 2 would turn the sink off while the source settles, and the disturbed
            // reference would cost the anodic phase about 10 pC, so gaps below 3 run as 3.
            gap_held   <= (ipg < 8'd3) ? 8'd3 : ipg;
            snk_en     <= amp;
            count      <= 8'd2;
          end

        SINK_SETTLE:
          if (count == 8'd1) begin
            mode       <= SINK_PHASE;
            connect    <= 1'b1;
            reset_rise <= reset_fall;
            count      <= width_held;
          end else count <= count - 8'd1;

        SINK_PHASE:
          if (count == 8'd1) begin
            mode       <= GAP;
            connect    <= 1'b0;
            reset_rise <= !reset_fall;
            count      <= gap_held;
          end else count <= count - 8'd1;

        // sink off one cycle after the phase, source on two cycles before the next
        GAP: begin
          if (count == gap_held) snk_en <= 4'd0;
          if (count == 8'd3) src_en <= amp_held;
          if (count == 8'd1) begin
            mode       <= SOURCE_PHASE;
            connect    <= 1'b1;
            reset_rise <= reset_fall;
            count      <= width_held;
          end else count <= count - 8'd1;
        end

        SOURCE_PHASE:
          if (count == 8'd1) begin
            mode       <= SOURCE_TAIL;
            connect    <= 1'b0;
            reset_rise <= !reset_fall;
          end else count <= count - 8'd1;

        SOURCE_TAIL: begin
          mode   <= READY;
          src_en <= 4'd0;
          busy   <= 1'b0;
        end

        // pd_a rises one cycle after the switches open
        PARKED:
          if (pd_sync) pd_a <= 1'b1;
          else begin
            mode  <= WAIT_REF;
            pd_a  <= 1'b0;
            count <= 8'd0;
          end

        default: mode <= WAIT_REF;
      endcase
    end

endmodule
