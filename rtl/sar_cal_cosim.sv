// Search logic with one input and one output vector, for ngspice's d_cosim.

module sar_cal_cosim (
    input  logic [2:0]  inputs,   // clk, rst_n, cmp (MSB first)
    output logic [10:0] outputs   // trim[5:0], rel, en, run, cmp_clk, done (MSB first)
);

  logic [5:0] trim;
  logic rel, en, run, cmp_clk, done;

  sar_cal search (
      .clk    (inputs[2]),
      .rst_n  (inputs[1]),
      .cmp    (inputs[0]),
      .trim   (trim),
      .rel    (rel),
      .en     (en),
      .run    (run),
      .cmp_clk(cmp_clk),
      .done   (done)
  );

  assign outputs = {trim, rel, en, run, cmp_clk, done};

endmodule
