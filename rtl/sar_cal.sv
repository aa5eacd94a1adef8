// Offset calibration search. After reset ends it waits 16 cycles with VM clamped, then decides one
// trim bit every 5 cycles, MSB first: it sets the bit with VM clamped, releases VM for 4 cycles,
// clocks the comparator in the last of them, and clears the bit at the edge that ends it if VM came
// out above VMID. It then enables the output stage with VM clamped for one cycle and releases the
// amplifier on the next edge, the 48th rising edge after the synchronised reset ends. All outputs
// are flip-flops, low in reset.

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

  // Edge numbers after reset
  localparam logic [5:0] WAIT_EDGES = 6'd16;  // bit 5 is set on edge 17
  localparam logic [5:0] ENABLE_EDGE = 6'd47; // also decides bit 0
  localparam logic [5:0] RELEASE_EDGE = 6'd48;

  logic [5:0] edges;       // rising edges since reset, stops at RELEASE_EDGE
  logic [2:0] phase;       // cycle within a bit, 0 = bit just set
  logic [2:0] bit_index;   // bit under decision
  logic       searching;
  logic [5:0] next_edge;

  assign next_edge = edges + 6'd1;

  // Reset synchroniser
  // The POR's release is asynchronous to CLK, so it is taken through two flip-flops and the edge
  // count starts when it leaves them, never near a clock edge.
  logic [1:0] release_sync;
  logic       search_rst_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) release_sync <= 2'b00;
    else        release_sync <= {release_sync[0], 1'b1};
  end

  assign search_rst_n = release_sync[1];

  always_ff @(posedge clk or negedge search_rst_n) begin
    if (!search_rst_n) begin
      edges     <= 6'd0;
      phase     <= 3'd0;
      bit_index <= 3'd5;
      searching <= 1'b0;
      trim      <= 6'd0;
      rel       <= 1'b0;
      en        <= 1'b0;
      run       <= 1'b0;
      cmp_clk   <= 1'b0;
      done      <= 1'b0;
    end else if (edges != RELEASE_EDGE) begin
      edges <= next_edge;

      // Start: set bit 5
      if (next_edge == WAIT_EDGES + 6'd1) begin
        searching <= 1'b1;
        bit_index <= 3'd5;
        phase     <= 3'd0;
        trim[5]   <= 1'b1;
      end else if (searching) begin
        if (phase == 3'd4) begin
          // Decision edge: VM above VMID means the code is too high
          if (cmp) trim[bit_index] <= 1'b0;
          rel     <= 1'b0;
          cmp_clk <= 1'b0;
          phase   <= 3'd0;
          if (bit_index == 3'd0) begin
            searching <= 1'b0;
          end else begin
            bit_index           <= bit_index - 3'd1;
            trim[bit_index - 3'd1] <= 1'b1;
          end
        end else begin
          // Integrate, comparator clock in the last cycle
          phase   <= phase + 3'd1;
          rel     <= 1'b1;
          cmp_clk <= (phase == 3'd3);
        end
      end

      // Enable with VM clamped, then release
      if (next_edge == ENABLE_EDGE) en <= 1'b1;
      if (next_edge == RELEASE_EDGE) begin
        rel  <= 1'b1;
        run  <= 1'b1;
        done <= 1'b1;
      end
    end
  end

endmodule
