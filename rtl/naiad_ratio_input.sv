// ----------------------------------------------------------------------------
// naiad_ratio_input.sv : requested ratio and acknowledge synchroniser
// ----------------------------------------------------------------------------
module naiad_ratio_input (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic [3:0] n_ratio,
  input  logic       n_ack,
  output logic [3:0] wanted,
  output logic       bad_event,
  output logic       ack_sync
);

  logic [3:0] first;
  logic [3:0] second;
  logic       stable;
  logic       ack_meta;

  assign stable = (first == second);

  // Ratio sampling
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      first     <= 4'd8;
      second    <= 4'd8;
      wanted    <= 4'd8;
      bad_event <= 1'b0;
    end else begin
      first     <= n_ratio;
      second    <= first;
      bad_event <= stable && !second[3];
      if (stable && second[3])
        wanted <= second;
    end
  end

  // Acknowledge synchroniser
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      ack_meta <= 1'b0;
      ack_sync <= 1'b0;
    end else begin
      ack_meta <= n_ack;
      ack_sync <= ack_meta;
    end
  end

endmodule
