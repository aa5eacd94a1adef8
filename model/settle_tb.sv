// Model's settling into the electrode after release and after a 20 mV input step

`timescale 1ns / 1ps

module errand_stim_settle_tb #(
    parameter real INPUT_STEP_V = 0.020
);

  localparam real STEP_AFTER_RELEASE_NS = 60000.0;
  localparam real WINDOW_NS = 50000.0;
  localparam int TIMEOUT_CYCLES = 200;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  real inp;
  real vmid, vm, out, out_current_ma;
  logic [5:0] trim;
  logic rel, en, run, cmp_clk, cmp, done;

  errand_stim_rnm dut (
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

  always #500 clk = ~clk;

  // Last time outside each band and peak current, over one window from now
  real to_percent_us, to_mv_us, peak_ma;

  task automatic settle(input real final_v);
    real start_ns, start_v, percent_v, now_ns;
    start_ns = $realtime;
    start_v = out;
    percent_v = 0.01 * ((final_v > start_v) ? final_v - start_v : start_v - final_v);
    to_percent_us = 0.0;
    to_mv_us = 0.0;
    peak_ma = 0.0;
    while ($realtime - start_ns < WINDOW_NS) begin
      #10;
      now_ns = $realtime - start_ns;
      if (out - final_v > percent_v || final_v - out > percent_v) to_percent_us = now_ns * 1e-3;
      if (out - final_v > 1e-3 || final_v - out > 1e-3) to_mv_us = now_ns * 1e-3;
      if (out_current_ma > peak_ma) peak_ma = out_current_ma;
      if (-out_current_ma > peak_ma) peak_ma = -out_current_ma;
    end
  endtask

  int cycles;

  initial begin
    #1 inp = vmid;

    // Calibrate
    repeat (4) @(posedge clk);
    #250 rst_n = 1'b1;
    cycles = 0;
    while (done !== 1'b1 && cycles < TIMEOUT_CYCLES) begin
      @(posedge clk) #1;
      cycles++;
    end
    if (done !== 1'b1) begin
      $display("error: done did not rise within %0d cycles", TIMEOUT_CYCLES);
      $fatal(1);
    end
    $display("code = %0d", trim);
    $display("offset_mv = %.4f", dut.offset_out_mv);

    // Release, from the edge that raised DONE
    settle(vmid + dut.offset_out_mv * 1e-3);
    $display("release_to_1pct_us = %.3f", to_percent_us);
    $display("release_to_1mv_us = %.3f", to_mv_us);
    $display("release_peak_current_ma = %.5f", peak_ma);

    // Input step
    #(STEP_AFTER_RELEASE_NS - WINDOW_NS);
    inp = vmid + INPUT_STEP_V;
    settle(vmid + dut.GAIN_VV * INPUT_STEP_V + dut.offset_out_mv * 1e-3);
    $display("step_out_mv = %.2f", (out - vmid) * 1e3);
    $display("step_to_1pct_us = %.3f", to_percent_us);
    $display("step_to_1mv_us = %.3f", to_mv_us);
    $display("step_peak_current_ma = %.5f", peak_ma);
    $finish;
  end

endmodule
