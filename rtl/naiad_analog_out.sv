// ----------------------------------------------------------------------------
// naiad_analog_out.sv : analog controls on the falling ref_clk edge
// ----------------------------------------------------------------------------
module naiad_analog_out (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic [3:0] band_next,
  input  logic [2:0] gear_next,
  input  logic       preset_next,
  input  logic       enable,
  output logic [3:0] band,
  output logic [2:0] gear_sel,
  output logic       preset_en,
  output logic       pd,
  output logic       clk_en
);

  // The falling edge keeps code changes away from the detector's pulses,
  // which follow the rising edge.
  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      band      <= '0;
      gear_sel  <= 3'd4;
      preset_en <= 1'b0;
      pd        <= 1'b1;
      clk_en    <= 1'b0;
    end else begin
      band      <= band_next;
      gear_sel  <= gear_next;
      preset_en <= preset_next;
      pd        <= 1'b0;
      clk_en    <= enable;
    end
  end

endmodule
