// Stand-in for sar_cal whose outputs are known and low forever, so DONE never rises

module sar_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic [5:0] trim,
    output logic       rel,
    output logic       en,
    output logic       run,
    output logic       cmp_clk,
    output logic       done
);

  assign trim = 6'd0;
  assign {rel, en, run, cmp_clk, done} = 5'b0;

endmodule
