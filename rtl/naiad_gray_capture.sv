// ----------------------------------------------------------------------------
// naiad_gray_capture.sv : Gray count crossed to ref_clk
// ----------------------------------------------------------------------------
module naiad_gray_capture #(
  parameter int WIDTH = 12
) (
  input  logic             ref_clk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] gray,
  output logic [WIDTH-1:0] count
);

  logic [WIDTH-1:0] meta;
  logic [WIDTH-1:0] held;

  // In lock the Gray count moves just after the rising ref_clk edge, so
  // both flops take the falling edge, half a period away from it.
  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      meta <= '0;
      held <= '0;
    end else begin
      meta <= gray;
      held <= meta;
    end
  end

  // Gray to binary, as a prefix XOR in doubling steps
  always_comb begin
    count = held;
    for (int step = 0; step < $clog2(WIDTH); step++)
      count = count ^ (count >> (1 << step));
  end

endmodule
