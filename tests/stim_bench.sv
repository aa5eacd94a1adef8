// Self-checking bench of the IP's logic. Each case file sets MODE, AMP and PW at reset and lists
// timed events (STIM, changes of AMP, PW and MODE, a compliance trip, a stopped clock, a reset),
// each at a cycle of an anchor: the reset's release, DONE, or a stage of the latest pair. An event
// comes a quarter cycle after the anchor's edge; STIM and a trip may come up to 749 ns later still,
// to place them a fraction of a cycle before an edge. At every rising edge each output is checked
// against a reference of the sequence kept here as a schedule of edges, and the search outputs
// against a second, standalone sar_cal. Each failed check is printed once per case, and the count as
// "failures = N".

`timescale 1ns / 1ps

module stim_bench;

  localparam real HALF_NS = 500.0;  // 1 MHz
  localparam real EVENT_NS = 250.0;  // events a quarter cycle after the rising edge
  localparam int RESET_EDGES = 3;
  localparam int TIMEOUT_EDGES = 4000;
  localparam int TAIL_EDGES = 20;  // idle edges checked at the end of a case
  localparam logic [5:0] TARGET_CODE = 6'd37;  // the comparator's simple threshold
  localparam int MAX_EVENTS = 32;

  // Sequence, in edges
  localparam int LEAD_EDGES = 4;
  localparam int GAP_EDGES = 8;
  localparam int BALANCE_EDGES = 512;
  localparam int SYNC_EDGES = 2;  // input synchroniser's delay
  localparam int RESET_SYNC_EDGES = 2;

  // Analog models
  localparam real WATCHDOG_NS = 3000.0;
  localparam real WATCHDOG_POLL_NS = 50.0;
  localparam real ANALOG_DELAY_NS = 10.0;
  localparam real DETECTOR_PULSE_NS = 2.0 * HALF_NS;  // a trip outside a phase: one edge samples it
  localparam int MAX_DELAY_NS = 749;  // an event's extra delay stays within its cycle

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic cmp = 1'b0;
  logic mode = 1'b0;
  logic stim = 1'b0;
  logic [5:0] amp = 6'd0;
  logic [7:0] pw = 8'd0;
  logic clip_det = 1'b0;
  logic wd = 1'b0;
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

  // Standalone search, the reference of the search outputs
  logic [5:0] reference_trim;
  logic reference_rel, reference_en, reference_run, reference_cmp_clk, reference_done;

  sar_cal search_reference (
      .clk    (clk),
      .rst_n  (rst_n),
      .cmp    (cmp),
      .trim   (reference_trim),
      .rel    (reference_rel),
      .en     (reference_en),
      .run    (reference_run),
      .cmp_clk(reference_cmp_clk),
      .done   (reference_done)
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

  // Comparator, VM above VMID when the code is above the target
  always @(posedge cmp_clk) cmp <= (trim > TARGET_CODE);

  // Watchdog: trips when the array is on and CLK has had no edge for 3 us, until dac_on falls
  realtime last_clock_edge = 0.0;
  always @(clk) last_clock_edge = $realtime;
  always begin
    #(WATCHDOG_POLL_NS);
    if (dac_on === 1'b1 && wd === 1'b0 && $realtime - last_clock_edge >= WATCHDOG_NS) wd = 1'b1;
  end
  always @(negedge dac_on) #(ANALOG_DELAY_NS) wd = 1'b0;

  // Compliance detector: high from its trip until the phase it tripped in ends; a trip with no phase
  // on is a pulse of one cycle
  event detector_trip;
  real detector_delay_ns = 0.0;
  always @(detector_trip) begin
    if (detector_delay_ns > 0.0) #(detector_delay_ns);
    clip_det = 1'b1;
    if (phase_c === 1'b1) wait (phase_c !== 1'b1);
    else if (phase_a === 1'b1) wait (phase_a !== 1'b1);
    else #(DETECTOR_PULSE_NS);
    #(ANALOG_DELAY_NS) clip_det = 1'b0;
  end

  // STIM's rise at a delay after its event
  event stim_trigger;
  real stim_delay_ns = 0.0;
  always @(stim_trigger) begin
    #(stim_delay_ns);
    stim = 1'b1;
  end

  // Case
  string case_name;
  int start_mode, start_amp, start_pw;
  int stim_width;
  int expect_pairs, expect_cathodic, expect_clip, expect_amp;
  int event_count;
  int event_kind[MAX_EVENTS];
  int event_anchor[MAX_EVENTS];
  int event_cycle[MAX_EVENTS];
  int event_value[MAX_EVENTS];
  int event_delay[MAX_EVENTS];  // ns after the quarter cycle, STIM and trips only
  bit event_fired[MAX_EVENTS];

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

  // Whole number within limits
  task automatic whole(input string token, input string key, input int low, input int high,
                       output int value);
    int n;
    string rest;
    n = $sscanf(token, "%d%s", value, rest);
    if (n != 1 || $sformatf("%0d", value) != token || value < low || value > high)
      input_error($sformatf("case %s gives %s no whole number from %0d to %0d: %s", case_name, key,
                            low, high, token));
  endtask

  // Events and anchors by number, since Icarus keeps no array of strings
  localparam int STIM = 0, SET_AMP = 1, SET_PW = 2, SET_MODE = 3, CLIP = 4, CLOCK_STOP = 5, RESET = 6;
  localparam int RELEASE = 0, DONE = 1, LEAD = 2, CATHODIC = 3, GAP = 4, ANODIC = 5, ENABLE = 6,
      BALANCE = 7, AFTER = 8, NO_ANCHOR = -1;

  function automatic string kind_name(input int kind);
    case (kind)
      STIM: return "stim";
      SET_AMP: return "set_amp";
      SET_PW: return "set_pw";
      SET_MODE: return "set_mode";
      CLIP: return "clip";
      CLOCK_STOP: return "clock_stop";
      default: return "reset";
    endcase
  endfunction

  function automatic int anchor_number(input string anchor);
    if (anchor == "release") return RELEASE;
    if (anchor == "done") return DONE;
    if (anchor == "lead") return LEAD;
    if (anchor == "cathodic") return CATHODIC;
    if (anchor == "gap") return GAP;
    if (anchor == "anodic") return ANODIC;
    if (anchor == "enable") return ENABLE;
    if (anchor == "balance") return BALANCE;
    if (anchor == "after") return AFTER;
    return NO_ANCHOR;
  endfunction

  function automatic string anchor_name(input int anchor);
    case (anchor)
      RELEASE: return "release";
      DONE: return "done";
      LEAD: return "lead";
      CATHODIC: return "cathodic";
      GAP: return "gap";
      ANODIC: return "anodic";
      ENABLE: return "enable";
      BALANCE: return "balance";
      default: return "after";
    endcase
  endfunction

  // Case file, a key and its values a line, # before a comment line
  task automatic read_case(input string path);
    int fd, tokens, arity;
    string line, key, anchor, cycle, value, extra;
    bit has_mode = 0, has_amp = 0, has_pw = 0, has_pairs = 0;

    case_name = base_name(path);
    stim_width = 4;
    expect_cathodic = -1;
    expect_clip = -1;
    expect_amp = -1;
    event_count = 0;
    fd = $fopen(path, "r");
    if (fd == 0) input_error({"cannot open case ", path});
    while ($fgets(line, fd)) begin
      key = "";
      tokens = $sscanf(line, "%s %s %s %s %s", key, anchor, cycle, value, extra);
      if (tokens <= 0 || key.substr(0, 0) == "#") continue;
      if (key == "mode" || key == "amp" || key == "pw" || key == "stim_width"
          || key == "expect_pairs" || key == "expect_cathodic" || key == "expect_clip"
          || key == "expect_amp")
        arity = 1;
      else if (key == "reset") arity = 2;
      else if (key == "clip" || key == "stim") arity = (tokens == 4) ? 3 : 2;  // optional delay
      else if (key == "set_amp" || key == "set_pw" || key == "set_mode" || key == "clock_stop")
        arity = 3;
      else input_error({"case ", case_name, " has an unknown key ", key});
      if (tokens != arity + 1)
        input_error($sformatf("case %s gives %s %0d values, not %0d", case_name, key, tokens - 1,
                              arity));
      // One value: it stands where an anchor would
      if (key == "mode") begin
        whole(anchor, key, 0, 1, start_mode);
        has_mode = 1;
      end else if (key == "amp") begin
        whole(anchor, key, 0, 63, start_amp);
        has_amp = 1;
      end else if (key == "pw") begin
        whole(anchor, key, 0, 255, start_pw);
        has_pw = 1;
      end else if (key == "stim_width") whole(anchor, key, 1, 2000, stim_width);
      else if (key == "expect_pairs") begin
        whole(anchor, key, 0, 10, expect_pairs);
        has_pairs = 1;
      end else if (key == "expect_cathodic") whole(anchor, key, 1, 255, expect_cathodic);
      else if (key == "expect_clip") whole(anchor, key, 0, 1, expect_clip);
      else if (key == "expect_amp") whole(anchor, key, 0, 63, expect_amp);
      else begin
        // Timed event
        if (event_count == MAX_EVENTS) input_error({"case ", case_name, " has too many events"});
        if (anchor_number(anchor) == NO_ANCHOR)
          input_error({"case ", case_name, " has an unknown anchor ", anchor});
        if (key == "stim") event_kind[event_count] = STIM;
        else if (key == "set_amp") event_kind[event_count] = SET_AMP;
        else if (key == "set_pw") event_kind[event_count] = SET_PW;
        else if (key == "set_mode") event_kind[event_count] = SET_MODE;
        else if (key == "clip") event_kind[event_count] = CLIP;
        else if (key == "clock_stop") event_kind[event_count] = CLOCK_STOP;
        else event_kind[event_count] = RESET;
        event_anchor[event_count] = anchor_number(anchor);
        whole(cycle, key, 1, 3000, event_cycle[event_count]);
        event_value[event_count] = 0;
        event_delay[event_count] = 0;
        if (arity == 3 && (key == "stim" || key == "clip"))
          whole(value, {key, "'s delay in ns"}, 0, MAX_DELAY_NS, event_delay[event_count]);
        else if (key == "set_amp") whole(value, key, 0, 63, event_value[event_count]);
        else if (key == "set_pw") whole(value, key, 0, 255, event_value[event_count]);
        else if (key == "set_mode") whole(value, key, 0, 1, event_value[event_count]);
        else if (key == "clock_stop") whole(value, key, 1, 100, event_value[event_count]);
        event_fired[event_count] = 0;
        event_count++;
      end
    end
    $fclose(fd);
    if (!(has_mode && has_amp && has_pw && has_pairs))
      input_error({"case ", case_name, " lacks mode, amp, pw or expect_pairs"});
  endtask

  // Reference of the sequence
  // A pair is a schedule of edges, numbered since the case began; a trip moves the edges after it.
  int edge_number;
  int release_edges;  // edges since the reset's release, 0 in reset
  bit in_reset;
  int done_edge;
  bit pair_valid;
  int pair_accept, pair_cathodic, pair_gap, pair_anodic, pair_end, pair_release, pair_idle;
  int pair_width;  // latched PW
  logic [5:0] reference_amp;
  bit reference_clip, reference_mode;
  bit watchdog_cut;  // the watchdog ended a phase of the pair, so its phases need not balance
  // Inputs at the edges, as the synchronisers take them (0 until they leave reset), and the
  // reference's BUSY and phases in the cycle each edge closes: an input is judged by the stage it
  // came in, not the one it is seen in
  bit stim_at[4], mode_at[4], clip_at[4], wd_at[4];
  bit busy_at[4], cathodic_at[4], anodic_at[4];

  // Outputs of the DUT's pair, for the case's expected figures
  int pairs_seen;
  int cathodic_seen, anodic_seen;
  bit last_busy;

  function automatic void reference_reset();
    pair_valid = 0;
    reference_amp = 6'd0;
    reference_clip = 0;
    reference_mode = 0;
    release_edges = 0;
    done_edge = -1;
    foreach (stim_at[i]) begin
      stim_at[i] = 0;
      mode_at[i] = 0;
      clip_at[i] = 0;
      wd_at[i] = 0;
      busy_at[i] = 0;
      cathodic_at[i] = 0;
      anodic_at[i] = 0;
    end
  endfunction

  // The pair's edges from its acceptance and its cathodic width
  function automatic void schedule(input int cathodic_width);
    pair_gap = pair_cathodic + cathodic_width;
    pair_anodic = pair_gap + GAP_EDGES;
    pair_end = pair_anodic + cathodic_width;
    pair_release = pair_end + 1;
    pair_idle = pair_release + BALANCE_EDGES;
  endfunction

  function automatic bit spans(input int n, input int first, input int stop);
    return pair_valid && n >= first && n < stop;
  endfunction

  // Reference at edge n, from the inputs at this edge and the outputs before it
  task automatic reference_edge(input int n, input bit done_before);
    bit busy_before, dac_before, stim_rise, mode_seen, clip_seen, wd_seen;
    bit stim_came_idle, trip_cathodic, trip_anodic;
    busy_before = spans(n - 1, pair_accept, pair_idle);
    dac_before = spans(n - 1, pair_accept, pair_end);

    // Inputs through their synchronisers
    for (int i = 3; i > 0; i--) begin
      stim_at[i] = stim_at[i-1];
      mode_at[i] = mode_at[i-1];
      clip_at[i] = clip_at[i-1];
      wd_at[i] = wd_at[i-1];
      busy_at[i] = busy_at[i-1];
      cathodic_at[i] = cathodic_at[i-1];
      anodic_at[i] = anodic_at[i-1];
    end
    busy_at[0] = busy_before;
    cathodic_at[0] = spans(n - 1, pair_cathodic, pair_gap) && n - 1 < pair_end;
    anodic_at[0] = spans(n - 1, pair_anodic, pair_end);
    if (!in_reset) release_edges++;
    if (in_reset || release_edges <= RESET_SYNC_EDGES) begin
      stim_at[0] = 0;
      mode_at[0] = 0;
      clip_at[0] = 0;
      wd_at[0] = 0;
    end else begin
      stim_at[0] = (stim === 1'b1);
      mode_at[0] = (mode === 1'b1);
      clip_at[0] = (clip_det === 1'b1);
      wd_at[0] = (wd === 1'b1);
    end
    if (in_reset) return;
    stim_rise = stim_at[SYNC_EDGES] && !stim_at[SYNC_EDGES+1];
    mode_seen = mode_at[SYNC_EDGES];
    clip_seen = clip_at[SYNC_EDGES];
    wd_seen = wd_at[SYNC_EDGES];
    // STIM's edge came in the cycle closed by the edge that first took it high; one that came while
    // BUSY was high is ignored even when it is seen after BUSY's fall
    stim_came_idle = !busy_at[SYNC_EDGES];
    // The pair met the compliance limit only where the detector was high in a phase
    trip_cathodic = clip_seen && cathodic_at[SYNC_EDGES];
    trip_anodic = clip_seen && anodic_at[SYNC_EDGES];

    // Mode, and voltage mode's cleared AMP; CLIP holds until the next accepted STIM
    if (!busy_before) begin
      reference_mode = mode_seen;
      if (!mode_seen) reference_amp = 6'd0;
    end

    // Acceptance
    if (!busy_before && stim_rise && stim_came_idle && mode_seen && done_before && pw !== 8'd0) begin
      pair_valid = 1;
      watchdog_cut = 0;
      pair_accept = n;
      pair_cathodic = n + LEAD_EDGES;
      pair_width = pw;
      reference_amp = amp;
      reference_clip = 0;
      schedule(pair_width);
      return;
    end
    if (!pair_valid) return;

    // A cathodic trip through the synchroniser ends a phase still running on this edge; a trip in
    // either phase raises CLIP until the next accepted STIM
    if (trip_cathodic && n < pair_gap && n <= pair_end) schedule(n - pair_cathodic);
    if (trip_cathodic || trip_anodic) reference_clip = 1;

    // Watchdog trip: CLIP, and the pair's phases need not balance, even for a trip seen just after
    // the pair's normal end, which has turned the last phase cycles off all the same
    if (wd_seen && n > pair_accept && n <= pair_end + SYNC_EDGES) begin
      reference_clip = 1;
      watchdog_cut = 1;
    end
    // Seen while the array is on, it abandons the pair. In the plan the trip enables the stage and
    // releases VM without a clock, so the clamp falls with the array and the 512 cycles of
    // balancing start on this edge.
    if (wd_seen && dac_before) begin
      pair_end = n;
      if (pair_gap > n) pair_gap = n;
      if (pair_anodic > n) pair_anodic = n;
      pair_release = n;
      pair_idle = pair_release + BALANCE_EDGES;
    end
  endtask

  // Expected outputs after edge n, and their check
  task automatic check_edge(input int n);
    bit expect_busy, expect_dac_on, expect_clamp, expect_phase_c, expect_phase_a, expect_run;
    logic [5:0] expect_amp_q;
    string at;
    at = $sformatf("edge %0d", n);
    expect_busy = spans(n, pair_accept, pair_idle);
    expect_dac_on = spans(n, pair_accept, pair_end);
    expect_clamp = spans(n, pair_accept, pair_release);
    expect_phase_c = spans(n, pair_cathodic, pair_gap) && n < pair_end && wd !== 1'b1;
    expect_phase_a = spans(n, pair_anodic, pair_end) && wd !== 1'b1;
    expect_run = reference_run && !reference_mode;
    expect_amp_q = reference_amp;

    if ({trim, rel, en, cmp_clk, done} !== {reference_trim, reference_rel, reference_en,
                                             reference_cmp_clk, reference_done})
      fail("search_outputs", $sformatf(
           "%s trim %b rel %b en %b cmp_clk %b done %b, sar_cal alone %b %b %b %b %b", at, trim,
           rel, en, cmp_clk, done, reference_trim, reference_rel, reference_en, reference_cmp_clk,
           reference_done));
    if (run !== expect_run)
      fail("run", $sformatf("%s run %b, expected %b (sar_cal's %b, mode read %b)", at, run,
                            expect_run, reference_run, reference_mode));
    if (busy !== expect_busy) fail("busy", $sformatf("%s busy %b, expected %b", at, busy, expect_busy));
    if (dac_on !== expect_dac_on)
      fail("dac_on", $sformatf("%s dac_on %b, expected %b", at, dac_on, expect_dac_on));
    if (stage_hold !== expect_dac_on)
      fail("stage_hold", $sformatf("%s stage_hold %b, expected %b", at, stage_hold, expect_dac_on));
    if (clamp !== expect_clamp)
      fail("clamp", $sformatf("%s clamp %b, expected %b", at, clamp, expect_clamp));
    if (phase_c !== expect_phase_c)
      fail("phase_c", $sformatf("%s phase_c %b, expected %b", at, phase_c, expect_phase_c));
    if (phase_a !== expect_phase_a)
      fail("phase_a", $sformatf("%s phase_a %b, expected %b", at, phase_a, expect_phase_a));
    if (amp_q !== expect_amp_q)
      fail("amp_q", $sformatf("%s amp_q %0d, expected %0d", at, amp_q, expect_amp_q));
    if (clip !== reference_clip)
      fail("clip", $sformatf("%s clip %b, expected %b", at, clip, reference_clip));
    if (!reference_mode && !expect_busy
        && {amp_q, dac_on, phase_c, phase_a, stage_hold, clamp, busy} !== 12'b0)
      fail("voltage_mode_outputs", $sformatf(
           "%s amp_q %0d dac_on %b phase_c %b phase_a %b stage_hold %b clamp %b busy %b clip %b",
           at, amp_q, dac_on, phase_c, phase_a, stage_hold, clamp, busy, clip));
  endtask

  // No phase while the watchdog has tripped
  always @(posedge wd or posedge phase_c or posedge phase_a)
    #1 if (wd === 1'b1 && (phase_c !== 1'b0 || phase_a !== 1'b0))
      fail("phase_after_watchdog", $sformatf("phase_c %b phase_a %b at %.3f us after the watchdog's trip",
                                             phase_c, phase_a, $realtime * 1e-3));

  // Every output low from the moment reset is asserted
  task automatic check_cleared(input string when);
    if ({trim, rel, en, run, cmp_clk, done, amp_q, dac_on, phase_c, phase_a, stage_hold, clamp, busy,
         clip} !== 24'b0)
      fail("reset_clears", $sformatf("%s trim %b rel %b en %b run %b cmp_clk %b done %b amp_q %b %b%b%b%b%b%b%b",
                                     when, trim, rel, en, run, cmp_clk, done, amp_q, dac_on,
                                     phase_c, phase_a, stage_hold, clamp, busy, clip));
  endtask

  // Cycle k of an anchor: the cycle after its k-th edge, from the reference
  function automatic int anchor_cycle(input int anchor, input int n);
    if (in_reset) return 0;
    if (anchor == RELEASE) return release_edges;
    if (anchor == DONE) return (done_edge >= 0) ? n - done_edge + 1 : 0;
    if (!pair_valid) return 0;
    if (anchor == LEAD && spans(n, pair_accept, pair_cathodic) && n < pair_end)
      return n - pair_accept + 1;
    if (anchor == CATHODIC && spans(n, pair_cathodic, pair_gap) && n < pair_end)
      return n - pair_cathodic + 1;
    if (anchor == GAP && spans(n, pair_gap, pair_anodic) && n < pair_end) return n - pair_gap + 1;
    if (anchor == ANODIC && spans(n, pair_anodic, pair_end)) return n - pair_anodic + 1;
    if (anchor == ENABLE && spans(n, pair_end, pair_release)) return n - pair_end + 1;
    if (anchor == BALANCE && spans(n, pair_release, pair_idle)) return n - pair_release + 1;
    if (anchor == AFTER && n >= pair_idle) return n - pair_idle + 1;
    return 0;
  endfunction

  // Events of this cycle, a quarter cycle after the edge
  int stim_fall_edge;
  int reset_release_edge;

  // Events fire in the case's order, each once
  task automatic fire_events(input int n);
    for (int i = 0; i < event_count; i++) begin
      if (event_fired[i]) continue;
      if (anchor_cycle(event_anchor[i], n) != event_cycle[i]) break;
      event_fired[i] = 1;
      case (event_kind[i])
        STIM: begin
          if (event_delay[i] == 0) stim = 1'b1;
          else begin
            stim_delay_ns = event_delay[i];
            ->stim_trigger;
          end
          stim_fall_edge = n + stim_width;
        end
        SET_AMP: amp = event_value[i];
        SET_PW: pw = event_value[i];
        SET_MODE: mode = event_value[i];
        CLIP: begin
          detector_delay_ns = event_delay[i];
          ->detector_trip;
        end
        CLOCK_STOP: pause_ns = event_value[i] * 1e3;
        default: begin
          rst_n = 1'b0;
          in_reset = 1;
          reference_reset();
          reset_release_edge = n + RESET_EDGES;
          fork
            #1 check_cleared("just after reset in mid-case,");
          join_none
        end
      endcase
    end
    if (stim_fall_edge == n) begin
      stim = 1'b0;
      stim_fall_edge = -1;
    end
    if (reset_release_edge == n) begin
      rst_n = 1'b1;
      in_reset = 0;
      reset_release_edge = -1;
    end
  endtask

  function automatic bit all_fired();
    for (int i = 0; i < event_count; i++) if (!event_fired[i]) return 0;
    return 1;
  endfunction

  task automatic run_case(input string path);
    int n, quiet;
    bit done_before;

    read_case(path);
    failed.delete();

    // Reset, inputs at the case's levels
    @(posedge clk) #(EVENT_NS);
    rst_n = 1'b0;
    in_reset = 1;
    reference_reset();
    mode = start_mode;
    amp = start_amp;
    pw = start_pw;
    stim = 1'b0;
    pause_ns = 0.0;
    #1 check_cleared("just after reset,");
    edge_number = 0;
    pairs_seen = 0;
    cathodic_seen = 0;
    anodic_seen = 0;
    last_busy = 0;
    stim_fall_edge = -1;
    reset_release_edge = RESET_EDGES;
    quiet = 0;

    // Edges until every event has fired and the sequencer has rested; a case that never rests
    // times out, one whose events never come is failed for them
    while (edge_number < TIMEOUT_EDGES && !(quiet >= TAIL_EDGES && all_fired())) begin
      @(posedge clk);
      done_before = (reference_done === 1'b1);
      edge_number++;
      n = edge_number;
      reference_edge(n, done_before);
      #1;
      if (in_reset) check_cleared("in reset,");
      else check_edge(n);
      if (reference_done === 1'b1 && done_edge < 0) done_edge = n;

      // The DUT's pairs and phase lengths
      if (busy === 1'b1 && !last_busy) begin
        pairs_seen++;
        cathodic_seen = 0;
        anodic_seen = 0;
      end
      last_busy = (busy === 1'b1);
      if (phase_c === 1'b1) cathodic_seen++;
      if (phase_a === 1'b1) anodic_seen++;

      #(EVENT_NS - 1.0);
      fire_events(n);
      if (stim_fall_edge < 0 && !in_reset && done_edge >= 0 && busy !== 1'b1
          && !spans(n, pair_accept, pair_idle))
        quiet++;
      else quiet = 0;
    end

    // Case figures
    if (quiet < TAIL_EDGES) fail("timeout", $sformatf("not at rest within %0d edges", TIMEOUT_EDGES));
    for (int i = 0; i < event_count; i++)
      if (!event_fired[i])
        fail("event_not_reached", $sformatf("%s at %s cycle %0d never came", kind_name(event_kind[i]),
                                            anchor_name(event_anchor[i]), event_cycle[i]));
    if (pairs_seen != expect_pairs)
      fail("pairs", $sformatf("%0d pairs, expected %0d", pairs_seen, expect_pairs));
    if (pairs_seen > 0 && !watchdog_cut && anodic_seen != cathodic_seen)
      fail("balance", $sformatf("anodic %0d cycles against cathodic %0d", anodic_seen, cathodic_seen));
    if (expect_cathodic >= 0 && cathodic_seen != expect_cathodic)
      fail("cathodic_cycles", $sformatf("%0d cycles, expected %0d", cathodic_seen, expect_cathodic));
    if (expect_clip >= 0 && clip !== 1'(expect_clip))
      fail("clip_expected", $sformatf("clip %b, expected %0d", clip, expect_clip));
    if (expect_amp >= 0 && amp_q !== 6'(expect_amp))
      fail("amp_expected", $sformatf("amp_q %0d, expected %0d", amp_q, expect_amp));
    $display("case %s: %0d pairs, cathodic %0d, anodic %0d, clip %b, %0d edges, %0d failed",
             case_name, pairs_seen, cathodic_seen, anodic_seen, clip, edge_number, failed.size());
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
