// Model's calibration run with the supplies up, a 1 MHz clock and INP at VMID

`timescale 1ns / 1ps

module errand_stim_cal_tb #(
    // The model's parameters and defaults
    parameter real VDD_V                = 3.3,
    parameter real OFFSET_OWN_MV        = -0.059,
    parameter real TRIM_STEP_MV         = 3.72,
    parameter real DAC_NEUTRAL_CODE     = 31.07,
    parameter real GAIN_VV              = 9.977,
    parameter real BANDWIDTH_KHZ        = 672.1,
    parameter real HIGH_DROP_V          = 0.0575,
    parameter real LOW_DROP_V           = 0.0558,
    parameter real SOURCE_LIMIT_MA      = 5.166,
    parameter real SINK_LIMIT_MA        = 5.438,
    parameter real COMPARATOR_OFFSET_MV = 0.0
);

  localparam int RESET_CYCLES = 4;
  localparam int TIMEOUT_CYCLES = 200;  // release is due 50 cycles after reset ends
  localparam int AVERAGE_FROM_NS = 5000;
  localparam int AVERAGE_SAMPLES = 100;  // one every 50 ns

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  real inp;
  real vmid, vm, out, out_current_ma;
  logic [5:0] trim;
  logic rel, en, run, cmp_clk, cmp, done;

  errand_stim_rnm #(
      .VDD_V(VDD_V),
      .OFFSET_OWN_MV(OFFSET_OWN_MV),
      .TRIM_STEP_MV(TRIM_STEP_MV),
      .DAC_NEUTRAL_CODE(DAC_NEUTRAL_CODE),
      .GAIN_VV(GAIN_VV),
      .BANDWIDTH_KHZ(BANDWIDTH_KHZ),
      .HIGH_DROP_V(HIGH_DROP_V),
      .LOW_DROP_V(LOW_DROP_V),
      .SOURCE_LIMIT_MA(SOURCE_LIMIT_MA),
      .SINK_LIMIT_MA(SINK_LIMIT_MA),
      .COMPARATOR_OFFSET_MV(COMPARATOR_OFFSET_MV)
  ) dut (
      .clk(clk),
      .rst_n(rst_n),
      .inp(inp),
      .offset_shift_mv(0.0),
      .comparator_shift_mv(0.0),
      .vmid(vmid),
      .vm(vm),
      .out(out),
      .out_current_ma(out_current_ma),
      .trim(trim),
      .rel(rel),
      .en(en),
      .run(run),
      .cmp_clk(cmp_clk),
      .cmp(cmp),
      .done(done)
  );

  // Clock and input
  always #500 clk = ~clk;
  assign inp = vmid;

  real release_ns, done_ns, sum_mv;
  int cycles;

  always @(posedge done) done_ns = $realtime;

  initial begin
    // Reset, released between edges
    repeat (RESET_CYCLES) @(posedge clk);
    #250 rst_n = 1'b1;
    release_ns = $realtime;

    // Wait for DONE
    cycles = 0;
    while (done !== 1'b1 && cycles < TIMEOUT_CYCLES) begin
      @(posedge clk) #1;
      cycles++;
    end
    if (done !== 1'b1) begin
      $display("error: done did not rise within %0d cycles of the reset's release", TIMEOUT_CYCLES);
      $fatal(1);
    end

    // Offset after release
    #(AVERAGE_FROM_NS);
    sum_mv = 0.0;
    repeat (AVERAGE_SAMPLES) begin
      #50 sum_mv += (out - vmid) * 1e3;
    end

    $display("model_code = %0d", trim);
    $display("model_offset_mv = %.4f", sum_mv / AVERAGE_SAMPLES);
    $display("model_cal_time_us = %.3f", (done_ns - release_ns) * 1e-3);
    $finish;
  end

endmodule
