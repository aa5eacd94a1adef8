// Biphasic pulse sequencer. A rising edge of STIM in current mode, after DONE and arriving with BUSY
// low, latches AMP and PW, holds the output stage with VM clamped and runs the array through a
// 4-cycle lead, a cathodic phase of PW cycles, an 8-cycle gap and an anodic phase of as many cycles
// as the cathodic one ran; it then enables the stage, releases VM one cycle later and keeps BUSY for
// 512 cycles of balancing. A compliance trip in the cathodic phase ends it early; a trip in either
// phase sets CLIP until the next accepted STIM. A watchdog trip abandons the pair straight into
// balancing, leaving VM to the watchdog's own release, and sets CLIP too.

module stim_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       done,        // calibration finished
    input  logic       mode,        // asynchronous, 1 for current mode
    input  logic       stim,        // asynchronous, a rising edge starts a pair
    input  logic [5:0] amp,
    input  logic [7:0] pw,
    input  logic       clip_det,    // asynchronous, compliance detector
    input  logic       wd,          // asynchronous, clock watchdog's latched trip
    output logic       mode_q,      // MODE as read while BUSY is low
    output logic [5:0] amp_q,
    output logic       dac_on,
    output logic       phase_c,
    output logic       phase_a,
    output logic       stage_hold,
    output logic       clamp,
    output logic       busy,
    output logic       clip
);

  // States
  localparam logic [2:0] IDLE = 3'd0;
  localparam logic [2:0] LEAD = 3'd1;
  localparam logic [2:0] CATHODIC = 3'd2;
  localparam logic [2:0] GAP = 3'd3;
  localparam logic [2:0] ANODIC = 3'd4;
  localparam logic [2:0] ENABLE = 3'd5;    // stage enabled, VM still clamped
  localparam logic [2:0] BALANCE = 3'd6;

  // Last timer value of each timed state
  localparam logic [8:0] LEAD_LAST = 9'd3;
  localparam logic [8:0] GAP_LAST = 9'd7;
  localparam logic [8:0] BALANCE_LAST = 9'd511;

  // Reset synchroniser
  // The same two flip-flops as sar_cal's, so both blocks leave reset on the same edge.
  logic [1:0] release_sync;
  logic       sequence_rst_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) release_sync <= 2'b00;
    else        release_sync <= {release_sync[0], 1'b1};
  end

  assign sequence_rst_n = release_sync[1];

  // Input synchronisers
  // BUSY goes through two flip-flops beside STIM's, so each STIM sample comes with the BUSY of its
  // own edge: a rise is taken only if it arrived with BUSY already low, and one that arrived late in
  // the balancing and leaves the synchroniser after BUSY's fall is ignored.
  logic [1:0] stim_sync, busy_sync, mode_sync, clip_sync, wd_sync;
  logic       stim_last;

  always_ff @(posedge clk or negedge sequence_rst_n) begin
    if (!sequence_rst_n) begin
      stim_sync <= 2'b00;
      busy_sync <= 2'b00;
      mode_sync <= 2'b00;
      clip_sync <= 2'b00;
      wd_sync   <= 2'b00;
      stim_last <= 1'b0;
    end else begin
      stim_sync <= {stim_sync[0], stim};
      busy_sync <= {busy_sync[0], busy};
      mode_sync <= {mode_sync[0], mode};
      clip_sync <= {clip_sync[0], clip_det};
      wd_sync   <= {wd_sync[0], wd};
      stim_last <= stim_sync[1];
    end
  end

  logic stim_rise, mode_seen, clip_seen, wd_seen;
  assign stim_rise = stim_sync[1] & ~stim_last & ~busy_sync[1];
  assign mode_seen = mode_sync[1];
  assign clip_seen = clip_sync[1];
  assign wd_seen   = wd_sync[1];

  // Sequence registers
  logic [2:0] state;
  logic [8:0] timer;          // lead, gap and balancing cycles
  logic [7:0] width;          // cathodic cycles run, counted down again in the anodic phase
  logic [7:0] pw_q;
  logic       dac_on_q, phase_c_q, phase_a_q;
  logic [1:0] phase_tail;     // a phase was on one and two edges ago
  logic [1:0] pair_tail;      // the array was on one and two edges ago

  // Trip windows
  // A trip reaches the sequencer two edges late. phase_tail[1] is the phase in the cycle whose end
  // took the detector's sample now seen, so a trip counts only if the detector was high in a phase:
  // not one in the lead or the gap seen once a phase has started, nor one after the anodic phase. A
  // watchdog trip seen up to two edges after the pair ended still belongs to it.
  logic clip_in_phase, wd_window, accept;
  assign clip_in_phase = clip_seen & phase_tail[1];
  assign wd_window     = dac_on_q | (|pair_tail);
  assign accept        = (state == IDLE) & stim_rise & mode_seen & done & (pw != 8'd0);

  always_ff @(posedge clk or negedge sequence_rst_n) begin
    if (!sequence_rst_n) begin
      state      <= IDLE;
      timer      <= 9'd0;
      width      <= 8'd0;
      pw_q       <= 8'd0;
      amp_q      <= 6'd0;
      mode_q     <= 1'b0;
      dac_on_q   <= 1'b0;
      phase_c_q  <= 1'b0;
      phase_a_q  <= 1'b0;
      stage_hold <= 1'b0;
      clamp      <= 1'b0;
      busy       <= 1'b0;
      clip       <= 1'b0;
      phase_tail <= 2'b00;
      pair_tail  <= 2'b00;
    end else begin
      phase_tail <= {phase_tail[0], phase_c_q | phase_a_q};
      pair_tail  <= {pair_tail[0], dac_on_q};

      // Mode, read only between pairs
      // Back in voltage mode AMP's copy clears; CLIP still reports the last pair until the next
      // accepted STIM.
      if (!busy) begin
        mode_q <= mode_seen;
        if (!mode_seen) amp_q <= 6'd0;
      end

      // Compliance or watchdog trip
      if (clip_in_phase | (wd_window & wd_seen)) clip <= 1'b1;

      case (state)
        IDLE: begin
          if (accept) begin
            amp_q      <= amp;
            pw_q       <= pw;
            clip       <= 1'b0;
            busy       <= 1'b1;
            stage_hold <= 1'b1;
            clamp      <= 1'b1;
            dac_on_q   <= 1'b1;
            timer      <= 9'd0;
            state      <= LEAD;
          end
        end

        // Array on into the mirror's diode
        LEAD: begin
          if (timer == LEAD_LAST) begin
            phase_c_q <= 1'b1;
            width     <= 8'd0;
            state     <= CATHODIC;
          end else begin
            timer <= timer + 9'd1;
          end
        end

        // Ends after PW cycles or on a compliance trip in this phase
        CATHODIC: begin
          width <= width + 8'd1;
          if (clip_in_phase || width + 8'd1 == pw_q) begin
            phase_c_q <= 1'b0;
            timer     <= 9'd0;
            state     <= GAP;
          end
        end

        GAP: begin
          if (timer == GAP_LAST) begin
            phase_a_q <= 1'b1;
            state     <= ANODIC;
          end else begin
            timer <= timer + 9'd1;
          end
        end

        // As many cycles as the cathodic phase ran
        ANODIC: begin
          width <= width - 8'd1;
          if (width == 8'd1) begin
            phase_a_q  <= 1'b0;
            dac_on_q   <= 1'b0;
            stage_hold <= 1'b0;
            state      <= ENABLE;
          end
        end

        ENABLE: begin
          clamp <= 1'b0;
          timer <= 9'd0;
          state <= BALANCE;
        end

        BALANCE: begin
          if (timer == BALANCE_LAST) begin
            busy  <= 1'b0;
            state <= IDLE;
          end else begin
            timer <= timer + 9'd1;
          end
        end

        default: state <= IDLE;
      endcase

      // Watchdog trip: abandon the pair, straight into balancing. In the plan the trip itself
      // enables the stage and releases VM after a delay of its own in the VDDA domain, without a
      // clock, so the clamp falls with the array: a cycle of ENABLE here would clamp VM again, once
      // the clock is back, after the analog side has released it.
      if (dac_on_q & wd_seen) begin
        phase_c_q  <= 1'b0;
        phase_a_q  <= 1'b0;
        dac_on_q   <= 1'b0;
        stage_hold <= 1'b0;
        clamp      <= 1'b0;
        timer      <= 9'd0;
        state      <= BALANCE;
      end
    end
  end

  // Outputs
  // The watchdog's trip turns the phases off without a clock; dac_on stays, since its fall is what
  // clears the trip.
  assign dac_on  = dac_on_q;
  assign phase_c = phase_c_q & ~wd;
  assign phase_a = phase_a_q & ~wd;

endmodule
