// The IP's logic: the offset-calibration search and the biphasic pulse sequencer.

module errand_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    input  logic       mode,
    input  logic       stim,
    input  logic [5:0] amp,
    input  logic [7:0] pw,
    input  logic       clip_det,
    input  logic       wd,
    output logic [5:0] trim,
    output logic       rel,
    output logic       en,
    output logic       run,
    output logic       cmp_clk,
    output logic       done,
    output logic [5:0] amp_q,
    output logic       dac_on,
    output logic       phase_c,
    output logic       phase_a,
    output logic       stage_hold,
    output logic       clamp,
    output logic       busy,
    output logic       clip
);

  logic search_run, mode_q;

  sar_cal search (
      .clk    (clk),
      .rst_n  (rst_n),
      .cmp    (cmp),
      .trim   (trim),
      .rel    (rel),
      .en     (en),
      .run    (search_run),
      .cmp_clk(cmp_clk),
      .done   (done)
  );

  stim_seq sequencer (
      .clk       (clk),
      .rst_n     (rst_n),
      .done      (done),
      .mode      (mode),
      .stim      (stim),
      .amp       (amp),
      .pw        (pw),
      .clip_det  (clip_det),
      .wd        (wd),
      .mode_q    (mode_q),
      .amp_q     (amp_q),
      .dac_on    (dac_on),
      .phase_c   (phase_c),
      .phase_a   (phase_a),
      .stage_hold(stage_hold),
      .clamp     (clamp),
      .busy      (busy),
      .clip      (clip)
  );

  // Amplifier input on VMID in current mode
  assign run = search_run & ~mode_q;

endmodule
