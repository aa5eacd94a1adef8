// Model's final code over untrimmed offsets from beyond one end of the trim range to the other

`timescale 1ns / 1ps

module errand_stim_sweep_tb;

  localparam real FIRST_MV = -150.0;  // untrimmed offset at OUT at the DAC's neutral code
  localparam real LAST_MV = 150.0;
  localparam real STEP_MV = 5.0;
  localparam int TIMEOUT_CYCLES = 200;
  localparam int AVERAGE_FROM_NS = 5000;
  localparam int AVERAGE_SAMPLES = 100;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  real inp;
  real offset_shift_mv = 0.0;
  real vmid, vm, out, out_current_ma;
  logic [5:0] trim;
  logic rel, en, run, cmp_clk, cmp, done;

  errand_stim_rnm dut (
      .clk(clk),
      .rst_n(rst_n),
      .inp(inp),
      .offset_shift_mv(offset_shift_mv),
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
  assign inp = vmid;

  real untrimmed_mv, zero_code, sum_mv, after_mv;
  int cycles, saturated, saturated_rows, rows;

  initial begin
    $display("%14s %10s %5s %16s %10s", "untrimmed_mv", "zero_code", "code", "after_trim_mv",
             "saturated");
    rows = 0;
    saturated_rows = 0;
    for (untrimmed_mv = FIRST_MV; untrimmed_mv < LAST_MV + STEP_MV / 2.0; untrimmed_mv += STEP_MV) begin
      // Reset, then calibrate
      @(posedge clk) #250 rst_n = 1'b0;
      offset_shift_mv = untrimmed_mv - dut.OFFSET_OWN_MV;
      repeat (4) @(posedge clk);
      #250 rst_n = 1'b1;
      cycles = 0;
      while (done !== 1'b1 && cycles < TIMEOUT_CYCLES) begin
        @(posedge clk) #1;
        cycles++;
      end
      if (done !== 1'b1) begin
        $display("error: done did not rise within %0d cycles at %.1f mV", TIMEOUT_CYCLES, untrimmed_mv);
        $fatal(1);
      end

      // Offset after release
      #(AVERAGE_FROM_NS);
      sum_mv = 0.0;
      repeat (AVERAGE_SAMPLES) #50 sum_mv += (out - vmid) * 1e3;
      after_mv = sum_mv / AVERAGE_SAMPLES;

      // Within the range the search lands on the highest code whose offset is not above zero, so
      // the offset after trim lies between minus one step and zero; outside it the range ran out.
      saturated = (after_mv > 0.0 || after_mv <= -dut.TRIM_STEP_MV) ? 1 : 0;
      zero_code = dut.DAC_NEUTRAL_CODE - untrimmed_mv / dut.TRIM_STEP_MV;
      $display("%14.1f %10.2f %5d %16.3f %10d", untrimmed_mv, zero_code, trim, after_mv, saturated);
      rows++;
      saturated_rows += saturated;
    end
    $display("rows %0d, saturated %0d", rows, saturated_rows);
    $finish;
  end

endmodule
