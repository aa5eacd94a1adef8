// Self-checking bench of the search logic around the real-number model. Each case file sets the
// untrimmed offset (as the code at which it trims to zero), the comparator's offset at VM, the code
// expected, and optionally a reset in mid-search or a clock that stops and restarts. At every rising
// edge the outputs are checked against the search's schedule and each decision against the
// comparator; at the end the code is checked against the expected code and the model's ideal code.
// Each failed check is printed once per case, and the count as "failures = N".

`timescale 1ns / 1ps

module sar_bench;

  localparam real HALF_NS = 500.0;  // 1 MHz
  localparam int RESET_EDGES = 3;
  localparam int TIMEOUT_EDGES = 100;  // DONE is due 50 edges after the release
  localparam int AFTER_DONE_EDGES = 3;
  localparam real CURRENT_LIMIT_MA = 1e-4;  // 0.1 uA, or 0.1 mV across the access resistance
  localparam real REST_NS = 1.0e6;  // eleven time constants of the double layer, OUT at VMID

  // Schedule, in edges after the synchronised reset
  localparam int SYNC_EDGES = 2;
  localparam int FIRST_BIT_EDGE = 17;
  localparam int ENABLE_EDGE = 47;
  localparam int RELEASE_EDGE = 48;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  real inp;
  real offset_shift_mv = 0.0;
  real comparator_shift_mv = 0.0;
  real vmid, vm, out, out_current_ma;
  logic [5:0] trim;
  logic rel, en, run, cmp_clk, cmp, done;

  errand_stim_rnm dut (
      .clk(clk),
      .rst_n(rst_n),
      .inp(inp),
      .offset_shift_mv(offset_shift_mv),
      .comparator_shift_mv(comparator_shift_mv),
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

  // Clock, with a pause after a falling edge when asked
  real pause_ns = 0.0;
  always begin
    #(HALF_NS) clk = 1'b1;
    #(HALF_NS) clk = 1'b0;
    if (pause_ns > 0.0) begin
      #(pause_ns);
      pause_ns = 0.0;
    end
  end

  // Case
  string case_name;
  real zero_code;
  real comparator_offset_mv;
  int expect_code;
  int reset_at_edge;
  int reset_edges;
  int clock_stop_at_edge;
  real clock_stop_us;

  // Failures, each check once a case
  int failures = 0;
  string failed[$];

  function automatic void fail(input string check, input string detail);
    foreach (failed[i]) if (failed[i] == check) return;
    failed.push_back(check);
    failures++;
    $display("fail %s %s: %s", case_name, check, detail);
  endfunction

  // Input error
  task automatic input_error(input string message);
    $display("error: %s", message);
    $fatal(1);
  endtask

  function automatic string base_name(input string path);
    int start = 0;
    int stop = path.len();
    for (int i = 0; i < path.len(); i++) if (path[i] == "/") start = i + 1;
    for (int i = path.len() - 1; i >= start; i--)
      if (path[i] == ".") begin
        stop = i;
        break;
      end
    return path.substr(start, stop - 1);
  endfunction

  // Edge counts are whole and not negative
  task automatic edge_count(input real value, input string key, output int count);
    if (value != $floor(value) || value < 0.0)
      input_error({"case ", case_name, " gives no edge count for ", key});
    count = int'(value);
  endtask

  // Case file, a key and a value a line, # before a comment line
  task automatic read_case(input string path);
    int fd;
    int n;
    string line, key, rest;
    real value;
    bit has_zero = 0, has_comparator = 0, has_expect = 0;

    case_name = base_name(path);
    reset_at_edge = 0;
    reset_edges = 3;
    clock_stop_at_edge = 0;
    clock_stop_us = 0.0;
    fd = $fopen(path, "r");
    if (fd == 0) input_error({"cannot open case ", path});
    while ($fgets(line, fd)) begin
      n = $sscanf(line, "%s %f %s", key, value, rest);
      if (n <= 0 || key[0] == "#") continue;
      if (n != 2) input_error({"case ", case_name, " has a garbled line: ", line});
      if (key == "zero_code") begin
        zero_code = value;
        has_zero = 1;
      end else if (key == "comparator_offset_mv") begin
        comparator_offset_mv = value;
        has_comparator = 1;
      end else if (key == "expect_code") begin
        expect_code = int'(value);
        has_expect = (value == real'(expect_code)) && expect_code >= 0 && expect_code <= 63;
        if (!has_expect) input_error({"case ", case_name, " expects no code from 0 to 63"});
      end else if (key == "reset_at_edge") edge_count(value, key, reset_at_edge);
      else if (key == "reset_edges") edge_count(value, key, reset_edges);
      else if (key == "clock_stop_at_edge") edge_count(value, key, clock_stop_at_edge);
      else if (key == "clock_stop_us") clock_stop_us = value;
      else input_error({"case ", case_name, " has an unknown key ", key});
    end
    $fclose(fd);
    if (!(has_zero && has_comparator && has_expect))
      input_error({"case ", case_name, " lacks zero_code, comparator_offset_mv or expect_code"});
    if ((clock_stop_at_edge > 0) != (clock_stop_us > 0.0))
      input_error({"case ", case_name, " gives half of a clock stop"});
    if (reset_at_edge > 0 && reset_edges < 1)
      input_error({"case ", case_name, " gives a reset of no edges"});
  endtask

  // Ideal code by the model's own equation, the highest code whose offset at OUT is not above zero
  function automatic int ideal_code();
    real crossing;
    crossing = dut.DAC_NEUTRAL_CODE - (dut.OFFSET_OWN_MV + offset_shift_mv) / dut.TRIM_STEP_MV;
    if (crossing < 0.0) return 0;
    if (crossing >= 63.0) return 63;
    return $floor(crossing);
  endfunction

  function automatic real zero_code_unclamped();
    return dut.DAC_NEUTRAL_CODE - (dut.OFFSET_OWN_MV + offset_shift_mv) / dut.TRIM_STEP_MV;
  endfunction

  // Outputs cleared by reset
  task automatic check_cleared(input string when);
    if ({trim, rel, en, run, cmp_clk, done} !== 11'b0)
      fail("reset_clears", $sformatf("%s trim %b rel %b en %b run %b cmp_clk %b done %b", when, trim,
                                     rel, en, run, cmp_clk, done));
  endtask

  // One edge of the schedule: n counts edges after the synchronised reset
  logic [5:0] expected_trim;
  logic cmp_before;

  task automatic check_edge(input int n);
    int k, phase;
    logic rel_expected, cmp_clk_expected;
    string at;
    at = $sformatf("edge %0d after the synchronised reset", n);

    // Expected trim, from the comparator output held before this edge
    if (n < FIRST_BIT_EDGE) expected_trim = 6'b0;
    else if (n == FIRST_BIT_EDGE) expected_trim = 6'b100000;
    else if (n <= ENABLE_EDGE && (n - FIRST_BIT_EDGE) % 5 == 0) begin
      k = 5 - (n - FIRST_BIT_EDGE) / 5 + 1;
      expected_trim[k] = !cmp_before;
      if (k > 0) expected_trim[k-1] = 1'b1;
    end

    // Expected clamp release and comparator clock
    phase = (n - FIRST_BIT_EDGE) % 5;
    rel_expected = (n >= RELEASE_EDGE) || (n > FIRST_BIT_EDGE && n < ENABLE_EDGE && phase != 0);
    cmp_clk_expected = (n >= FIRST_BIT_EDGE && n < ENABLE_EDGE && phase == 4);

    if (n < FIRST_BIT_EDGE && {trim, rel, en, run, cmp_clk, done} !== 11'b0)
      fail("idle", $sformatf("%s trim %b rel %b en %b run %b cmp_clk %b done %b", at, trim, rel, en,
                             run, cmp_clk, done));
    if (trim !== expected_trim)
      fail("trim", $sformatf("%s trim %b, expected %b (cmp was %b)", at, trim, expected_trim,
                             cmp_before));
    if (rel !== rel_expected) fail("rel", $sformatf("%s rel %b, expected %b", at, rel, rel_expected));
    if (cmp_clk !== cmp_clk_expected)
      fail("cmp_clk", $sformatf("%s cmp_clk %b, expected %b", at, cmp_clk, cmp_clk_expected));
    if (en !== (n >= ENABLE_EDGE)) fail("enable", $sformatf("%s en %b", at, en));
    if (done !== (n >= RELEASE_EDGE)) fail("done", $sformatf("%s done %b", at, done));
    if (run !== (n >= RELEASE_EDGE)) fail("run", $sformatf("%s run %b", at, run));
    if (run !== 1'b0 && done !== 1'b1)
      fail("run_before_done", $sformatf("%s run %b done %b", at, run, done));
    cmp_before = cmp;
  endtask

  // No current into the electrode before DONE
  bit watching = 0;
  always @(out_current_ma)
    if (watching && done !== 1'b1
        && (out_current_ma > CURRENT_LIMIT_MA || out_current_ma < -CURRENT_LIMIT_MA))
      fail("current_before_done", $sformatf("%.4f mA at %.3f us, done %b", out_current_ma,
                                            $realtime * 1e-3, done));

  // One search from a release of reset; finished is 0 if a reset in mid-search cut it short
  task automatic search(input bit allow_reset, output bit finished);
    int e = 0;
    int after_done = 0;
    #(HALF_NS / 2.0 - 1.0) rst_n = 1'b1;
    finished = 0;
    while (e < TIMEOUT_EDGES && after_done <= AFTER_DONE_EDGES) begin
      @(posedge clk) #1;
      e++;
      check_edge(e - SYNC_EDGES);
      if (done === 1'b1) after_done++;
      if (e == clock_stop_at_edge) pause_ns = clock_stop_us * 1e3;
      if (allow_reset && e == reset_at_edge) begin
        #(HALF_NS / 2.0 - 1.0) rst_n = 1'b0;
        #1 check_cleared("just after reset in mid-search,");
        repeat (reset_edges) begin
          @(posedge clk) #1;
          check_cleared("in reset,");
        end
        return;
      end
    end
    if (done !== 1'b1) fail("timeout", $sformatf("done did not rise within %0d edges", TIMEOUT_EDGES));
    finished = 1;
  endtask

  task automatic run_case(input string path);
    int ideal;
    bit finished;

    read_case(path);
    failed.delete();

    // Reset
    @(posedge clk) #(HALF_NS / 2.0);
    rst_n = 1'b0;
    #1 check_cleared("just after reset,");
    watching = 1;
    inp = vmid;

    // Untrimmed offset and comparator offset of the case
    offset_shift_mv = -dut.TRIM_STEP_MV * (zero_code - dut.DAC_NEUTRAL_CODE) - dut.OFFSET_OWN_MV;
    comparator_shift_mv = comparator_offset_mv - dut.COMPARATOR_OFFSET_MV;
    ideal = ideal_code();

    // Search, restarted once if the case resets it
    repeat (RESET_EDGES) begin
      @(posedge clk) #1;
      check_cleared("in reset,");
    end
    expected_trim = 6'b0;
    search(reset_at_edge > 0, finished);
    if (!finished) begin
      expected_trim = 6'b0;
      search(1'b0, finished);
    end
    watching = 0;

    // Final code
    if (trim !== 6'(expect_code))
      fail("code_expected", $sformatf("code %0d, expected %0d", trim, expect_code));
    if ($isunknown(trim) || trim > ideal + 1 || trim + 1 < ideal)
      fail("code_ideal", $sformatf("code %0d, ideal %0d", trim, ideal));
    if (zero_code_unclamped() < 0.0 && trim !== 6'd0)
      fail("saturation", $sformatf("code %0d, not 0", trim));
    if (zero_code_unclamped() >= 64.0 && trim !== 6'd63)
      fail("saturation", $sformatf("code %0d, not 63", trim));
    $display("case %s: zero at %.2f, comparator %.1f mV, code %0d, ideal %0d, expected %0d, %0d failed",
             case_name, zero_code_unclamped(), comparator_offset_mv, trim, ideal, expect_code,
             failed.size());

    // Electrode back to rest, OUT held at VMID until the next reset
    inp = vmid - dut.offset_out_mv * 1e-3 / dut.GAIN_VV;
    #(REST_NS);
  endtask

  string list_path, path;
  int list_fd, cases;

  initial begin
    if (!$value$plusargs("cases=%s", list_path)) input_error("no +cases=FILE listing the case files");
    list_fd = $fopen(list_path, "r");
    if (list_fd == 0) input_error({"cannot open ", list_path});
    cases = 0;
    while ($fscanf(list_fd, "%s", path) == 1) begin
      run_case(path);
      cases++;
    end
    $fclose(list_fd);
    if (cases == 0) input_error({"no cases in ", list_path});
    $display("ran %0d cases", cases);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
