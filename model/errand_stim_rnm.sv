// Real-number model of Errand-Stim around the product's search logic (sar_cal, unmodified). In
// calibration VM is clamped to VMID while rel is low and integrates the trimmed input residual while
// it is high, and the StrongARM compares VM with VMID on each comparator clock. After release OUT is
// ten times INP about VMID plus the residual offset, through one pole, within the swing and the
// current limits, into the electrode. Every state advances by forward Euler at a fixed 10 ns step.

`timescale 1ns / 1ps

module errand_stim_rnm #(
    // Defaults: the model bench's figures at typical, output stage extracted (2026-12-25)
    parameter real VDD_V                = 3.3,     // corner supply
    parameter real OFFSET_OWN_MV        = -0.059,  // untrimmed.offset_mv - trim_step_mv (32 - neutral)
    parameter real TRIM_STEP_MV         = 3.72,    // untrimmed.trim_step_mv
    parameter real DAC_NEUTRAL_CODE     = 31.07,   // dac_neutral.dac_neutral_code
    parameter real GAIN_VV              = 9.977,   // closed_loop.gain_db as V/V
    parameter real BANDWIDTH_KHZ        = 672.1,   // closed_loop.bw_khz
    parameter real HIGH_DROP_V          = 0.0575,  // swing.high_drop_v
    parameter real LOW_DROP_V           = 0.0558,  // swing.low_drop_v
    parameter real SOURCE_LIMIT_MA      = 5.166,   // short.source_ma
    parameter real SINK_LIMIT_MA        = 5.438,   // short.sink_ma
    parameter real COMPARATOR_OFFSET_MV = 0.0      // at VM; no bench gives it without mismatch
) (
    input  logic       clk,
    input  logic       rst_n,
    input  real        inp,
    input  real        offset_shift_mv,      // a mismatch sample's shift of the untrimmed offset at OUT
    input  real        comparator_shift_mv,  // a mismatch sample's shift of the comparator offset
    output real        vmid,
    output real        vm,
    output real        out,
    output real        out_current_ma,      // from OUT into the electrode
    output logic [5:0] trim,
    output logic       rel,
    output logic       en,
    output logic       run,
    output logic       cmp_clk,
    output logic       cmp,
    output logic       done
);

  // Time step and constants
  localparam real STEP_NS = 10.0;
  localparam real DT = STEP_NS * 1e-9;
  localparam real TWO_PI = 6.283185307179586;

  // GBW is the closed loop's gain times its bandwidth, true of a single-pole loop
  localparam real GBW_HZ = GAIN_VV * BANDWIDTH_KHZ * 1e3;
  localparam real POLE_HZ = BANDWIDTH_KHZ * 1e3;

  // Electrode
  localparam real R_ACCESS = 1.0e3;
  localparam real R_DOUBLE = 10.0e3;
  localparam real C_DOUBLE = 100.0e-9;
  localparam real C_LEAD = 100.0e-12;

  // Swing
  localparam real OUT_HIGH = VDD_V - HIGH_DROP_V;
  localparam real OUT_LOW = LOW_DROP_V;

  function automatic real clip(input real x, input real low, input real high);
    return (x < low) ? low : (x > high) ? high : x;
  endfunction

  // Search logic
  sar_cal search (
      .clk    (clk),
      .rst_n  (rst_n),
      .cmp    (cmp),
      .trim   (trim),
      .rel    (rel),
      .en     (en),
      .run    (run),
      .cmp_clk(cmp_clk),
      .done   (done)
  );

  // Offset at OUT for the present code, and its input-referred residual
  real offset_out_mv;
  real residual_v;
  assign vmid = VDD_V / 2.0;
  assign offset_out_mv = OFFSET_OWN_MV + offset_shift_mv
                         + TRIM_STEP_MV * (real'(trim) - DAC_NEUTRAL_CODE);
  assign residual_v = offset_out_mv * 1e-3 / GAIN_VV;

  // Comparator, low before its first clock
  initial cmp = 1'b0;
  always @(posedge cmp_clk) cmp <= (vm - vmid) * 1e3 > COMPARATOR_OFFSET_MV + comparator_shift_mv;

  // Amplifier and electrode states
  real drive;      // amplifier output before the current limit
  real v_double;   // double layer, against VMID
  real i_access;
  real i_out;
  real target;

  initial begin
    vm = VDD_V / 2.0;
    out = VDD_V / 2.0;
    drive = VDD_V / 2.0;
    v_double = 0.0;
    i_out = 0.0;
    out_current_ma = 0.0;
  end

  always #(STEP_NS) begin
    // VM
    // Open loop, VM's own pole (about 32 us) is ten times slower than the 3 us of integration, so VM
    // is a pure integrator. In the closed loop it is not modelled and rests at VMID.
    if (!rel || run) vm = vmid;
    else vm = clip(vm + DT * TWO_PI * GBW_HZ * residual_v, OUT_LOW, OUT_HIGH);

    // Output stage
    // Enabled with VM clamped it holds OUT at VMID; disabled it draws no current. Its current is what
    // brings OUT to the pole's output in one step, within the limits; the pole runs on while limited.
    i_access = (out - vmid - v_double) / R_ACCESS;
    if (en) begin
      target = run ? vmid + GAIN_VV * (inp - vmid) + offset_out_mv * 1e-3 : vmid;
      drive = clip(drive + DT * TWO_PI * POLE_HZ * (target - drive), OUT_LOW, OUT_HIGH);
      i_out = clip(C_LEAD * (drive - out) / DT + i_access,
                   -SINK_LIMIT_MA * 1e-3, SOURCE_LIMIT_MA * 1e-3);
    end else begin
      drive = out;
      i_out = 0.0;
    end

    // Electrode
    out = out + DT / C_LEAD * (i_out - i_access);
    v_double = v_double + DT / C_DOUBLE * (i_access - v_double / R_DOUBLE);
    out_current_ma = i_out * 1e3;
  end

endmodule
