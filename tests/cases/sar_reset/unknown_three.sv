// Stand-in for sar_cal with 3 unknown output-cycles: trim Z after edge 1, rel X after edges 1 and 2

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

  int edges = 0;
  always @(posedge clk) edges <= edges + 1;

  assign trim = (edges == 1) ? 6'bz : 6'd0;
  assign rel = (edges == 1 || edges == 2) ? 1'bx : 1'b0;
  assign en = 1'b0;
  assign run = 1'b0;
  assign cmp_clk = 1'b0;
  assign done = (edges >= 10);

endmodule
