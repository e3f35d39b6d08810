// ----------------------------------------------------------------------------
// naiad_edge_counter.sv : divided-edge counter with Gray output
// ----------------------------------------------------------------------------
module naiad_edge_counter #(
  parameter int WIDTH = 12
) (
  input  logic             div_clk,
  input  logic             rst_n,
  output logic [WIDTH-1:0] gray
);

  logic             rst_n_div;
  logic [WIDTH-1:0] count;
  logic [WIDTH-1:0] count_next;

  naiad_reset_sync reset_div (
    .clk        (div_clk),
    .rst_n      (rst_n),
    .rst_n_sync (rst_n_div)
  );

  assign count_next = count + 1'b1;

  // Gray code is registered so that it never glitches across the boundary
  always_ff @(posedge div_clk or negedge rst_n_div) begin
    if (!rst_n_div) begin
      count <= '0;
      gray  <= '0;
    end else begin
      count <= count_next;
      gray  <= count_next ^ (count_next >> 1);
    end
  end

endmodule
