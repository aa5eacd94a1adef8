// The IP's logic with one input and one output vector, for ngspice's d_cosim.

module errand_logic_cosim (
    input  logic [20:0] inputs,   // clk, rst_n, cmp, mode, stim, amp[5:0], pw[7:0], clip_det, wd (MSB first)
    output logic [23:0] outputs   // trim[5:0], rel, en, run, cmp_clk, done, amp_q[5:0], dac_on, phase_c,
                                  // phase_a, stage_hold, clamp, busy, clip (MSB first)
);

  logic [5:0] trim, amp_q;
  logic rel, en, run, cmp_clk, done;
  logic dac_on, phase_c, phase_a, stage_hold, clamp, busy, clip;

  errand_logic logic_core (
      .clk       (inputs[20]),
      .rst_n     (inputs[19]),
      .cmp       (inputs[18]),
      .mode      (inputs[17]),
      .stim      (inputs[16]),
      .amp       (inputs[15:10]),
      .pw        (inputs[9:2]),
      .clip_det  (inputs[1]),
      .wd        (inputs[0]),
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

  assign outputs = {trim, rel, en, run, cmp_clk, done, amp_q, dac_on, phase_c, phase_a, stage_hold,
                    clamp, busy, clip};

endmodule
