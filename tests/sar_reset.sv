// Reset test of the IP's logic. Reset is held from time 0 with the comparator output and every other
// input unknown, then released between clock edges with the host's inputs at known levels; every
// output is sampled at each falling clock edge through reset and the search until DONE, and each
// output-cycle holding an X or Z bit is printed and counted. The comparator's output stays unknown
// until its first clock.

`timescale 1ns / 1ps

module sar_reset;

  localparam int RESET_CYCLES = 6;
  localparam int TIMEOUT_CYCLES = 120;  // DONE is due 50 cycles after the release
  localparam int AFTER_DONE_CYCLES = 2;
  localparam logic [5:0] TARGET_CODE = 6'd37;  // both decisions occur on the way

  logic clk;
  logic rst_n;
  logic cmp;
  logic mode, stim, clip_det, wd;
  logic [5:0] amp;
  logic [7:0] pw;
  logic [5:0] trim, amp_q;
  logic rel, en, run, cmp_clk, done;
  logic dac_on, phase_c, phase_a, stage_hold, clamp, busy, clip;

  errand_logic dut (
      .clk       (clk),
      .rst_n     (rst_n),
      .cmp       (cmp),
      .mode      (mode),
      .stim      (stim),
      .amp       (amp),
      .pw        (pw),
      .clip_det  (clip_det),
      .wd        (wd),
      .trim      (trim),
      .rel       (rel),
      .en        (en),
      .run       (run),
      .cmp_clk   (cmp_clk),
      .done      (done),
      .amp_q     (amp_q),
      .dac_on    (dac_on),
      .phase_c   (phase_c),
      .phase_a   (phase_a),
      .stage_hold(stage_hold),
      .clamp     (clamp),
      .busy      (busy),
      .clip      (clip)
  );

  // Clock
  initial begin
    clk = 1'b0;
    forever #500 clk = ~clk;
  end

  // Comparator, unknown until its first clock
  initial cmp = 1'bx;
  always @(posedge cmp_clk) cmp <= (trim > TARGET_CODE);

  int unknown_outputs = 0;
  int cycle = 0;
  int after_done = 0;

  task automatic check_output(input string name, input logic [5:0] value, input bit one_bit);
    if ($isunknown(value)) begin
      unknown_outputs++;
      if (one_bit) $display("cycle %0d: %s is %b", cycle, name, value[0]);
      else $display("cycle %0d: %s is %b", cycle, name, value);
    end
  endtask

  // Reset from time 0, released between edges
  // The host and the analog blocks may drive anything while the POR holds reset; from the release
  // the host holds current mode with STIM low, and the detector and the watchdog are quiet.
  initial begin
    rst_n = 1'b0;
    {mode, stim, amp, pw, clip_det, wd} = 'x;
    repeat (RESET_CYCLES) @(posedge clk);
    #250 rst_n = 1'b1;
    {mode, stim, amp, pw, clip_det, wd} = {1'b1, 1'b0, 6'd63, 8'd80, 1'b0, 1'b0};
  end

  // One sample a cycle, at the falling edge
  initial begin
    forever begin
      @(negedge clk);
      cycle++;
      check_output("trim", trim, 1'b0);
      check_output("rel", {5'b0, rel}, 1'b1);
      check_output("en", {5'b0, en}, 1'b1);
      check_output("run", {5'b0, run}, 1'b1);
      check_output("cmp_clk", {5'b0, cmp_clk}, 1'b1);
      check_output("done", {5'b0, done}, 1'b1);
      check_output("amp_q", amp_q, 1'b0);
      check_output("dac_on", {5'b0, dac_on}, 1'b1);
      check_output("phase_c", {5'b0, phase_c}, 1'b1);
      check_output("phase_a", {5'b0, phase_a}, 1'b1);
      check_output("stage_hold", {5'b0, stage_hold}, 1'b1);
      check_output("clamp", {5'b0, clamp}, 1'b1);
      check_output("busy", {5'b0, busy}, 1'b1);
      check_output("clip", {5'b0, clip}, 1'b1);
      if (done === 1'b1) after_done++;
      if (after_done > AFTER_DONE_CYCLES || cycle >= RESET_CYCLES + TIMEOUT_CYCLES) begin
        // With every output known and no DONE, the window up to DONE was never covered
        if (done !== 1'b1) begin
          $display("done did not rise within %0d cycles of the release", TIMEOUT_CYCLES);
          if (unknown_outputs == 0) $fatal(1, "error: the search never reached DONE");
        end
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
      end
    end
  end

endmodule
