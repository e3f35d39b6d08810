// ----------------------------------------------------------------------------
// naiad_regs.sv : register block of the logic
// ----------------------------------------------------------------------------
module naiad_regs (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,

  input  logic       lock,
  input  logic       lol_event,
  input  logic       bad_event,
  input  logic       cal_fail,
  input  logic       preset_en,
  input  logic       pd,
  input  logic       clk_en,
  input  logic [3:0] band,
  input  logic [3:0] ratio,
  input  logic [3:0] table_ratio,
  input  logic [7:0] table_count,
  input  logic [2:0] narrow_code,
  input  logic [3:0] state_code,

  output logic       reselect_en,
  output logic       recal,
  output logic [2:0] fast_code,
  output logic [7:0] fast_hold,
  output logic [7:0] preset_hold,
  output logic [7:0] span_half,
  output logic [7:0] keep_limit,
  output logic [7:0] gate_ratio,
  output logic [7:0] reserve,
  output logic [3:0] table_index,
  output logic       lol,
  output logic       bad_ratio
);

  // ----------------------------------------------------------------------------
  // Addresses
  // ----------------------------------------------------------------------------
  localparam logic [3:0] A_CONTROL   = 4'h0;
  localparam logic [3:0] A_STATUS    = 4'h1;
  localparam logic [3:0] A_FAST_CODE = 4'h2;
  localparam logic [3:0] A_FAST_HOLD = 4'h3;
  localparam logic [3:0] A_SPAN_HALF = 4'h4;
  localparam logic [3:0] A_KEEP      = 4'h5;
  localparam logic [3:0] A_BAND      = 4'h6;
  localparam logic [3:0] A_RATIO     = 4'h7;
  localparam logic [3:0] A_INDEX     = 4'h8;
  localparam logic [3:0] A_COUNT     = 4'h9;
  localparam logic [3:0] A_NARROW    = 4'hA;
  localparam logic [3:0] A_STATE     = 4'hB;
  localparam logic [3:0] A_RESERVE   = 4'hC;
  localparam logic [3:0] A_PRESET    = 4'hD;
  localparam logic [3:0] A_GATE      = 4'hE;

  // Shortest preset hold less one. The preset bench puts C1 within 1 mV of
  // vmid only after the full 256 cycles, and then at tt and ff alone
  // (0.49 and 0.013 mV, 3.53 mV at ss), so no shorter hold is taken.
  localparam logic [7:0] PRESET_FLOOR = 8'd255;

  logic write_control;
  logic write_status;

  assign write_control = reg_we && (reg_addr == A_CONTROL);
  assign write_status  = reg_we && (reg_addr == A_STATUS);

  // ----------------------------------------------------------------------------
  // Writes
  // ----------------------------------------------------------------------------
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      reselect_en <= 1'b1;
      recal       <= 1'b0;
      fast_code   <= 3'd4;
      fast_hold   <= 8'd64;
      span_half   <= 8'd7;
      // Keep limit in 1/256 of the target, one count of the table charged.
      // At 24 (9.4 %) every step that the band tables of tt, ss and ff keep
      // locks inside 0.15 to 0.55 V (0.176 to 0.534 V), with the table
      // counted at any N, the count rounded either way and the drift
      // reserve at 0 or 3, vmid 5 mV either side. At 25 band 5 at ss, its
      // count at N = 8 rounded up 5 mV above vmid, keeps the step from 8
      // to 9 with its lock point at 0.612 V.
      keep_limit  <= 8'd24;
      // A step up into N = 15 peaks at 3.86 to 4.01 GHz in the model and one
      // into 14 at ff reaches 3.748 GHz, so steps up into 14 and 15 are
      // taken behind the output gate. A step into 13 peaks near 3.5 GHz.
      gate_ratio  <= 8'd14;
      reserve     <= 8'd3;
      preset_hold <= 8'd255;
      table_index <= '0;
      lol         <= 1'b0;
      bad_ratio   <= 1'b0;
    end else begin
      recal <= write_control && reg_wdata[1];
      if (write_control)
        reselect_en <= reg_wdata[0];

      // codes above 4 exceed the fast-gear bandwidth and 0 opens the loop
      if (reg_we && reg_addr == A_FAST_CODE) begin
        if (reg_wdata[7:0] > 8'd4)
          fast_code <= 3'd4;
        else if (reg_wdata[7:0] == 8'd0)
          fast_code <= 3'd1;
        else
          fast_code <= reg_wdata[2:0];
      end

      if (reg_we && reg_addr == A_FAST_HOLD)
        fast_hold <= (reg_wdata == 8'd0) ? 8'd1 : reg_wdata;
      if (reg_we && reg_addr == A_SPAN_HALF)
        span_half <= reg_wdata;
      if (reg_we && reg_addr == A_KEEP)
        keep_limit <= reg_wdata;
      if (reg_we && reg_addr == A_GATE)
        gate_ratio <= reg_wdata;
      if (reg_we && reg_addr == A_RESERVE)
        reserve <= reg_wdata;
      if (reg_we && reg_addr == A_PRESET)
        preset_hold <= (reg_wdata < PRESET_FLOOR) ? PRESET_FLOOR : reg_wdata;
      if (reg_we && reg_addr == A_INDEX)
        table_index <= reg_wdata[3:0];

      // sticky flags, write one to clear; a new event wins
      if (lol_event)
        lol <= 1'b1;
      else if (write_status && reg_wdata[1])
        lol <= 1'b0;
      if (bad_event)
        bad_ratio <= 1'b1;
      else if (write_status && reg_wdata[3])
        bad_ratio <= 1'b0;
    end
  end

  // ----------------------------------------------------------------------------
  // Reads
  // ----------------------------------------------------------------------------
  always_comb begin
    case (reg_addr)
      A_CONTROL:   reg_rdata = {7'd0, reselect_en};
      A_STATUS:    reg_rdata = {1'b0, clk_en, pd, preset_en, bad_ratio, cal_fail, lol, lock};
      A_FAST_CODE: reg_rdata = {5'd0, fast_code};
      A_FAST_HOLD: reg_rdata = fast_hold;
      A_SPAN_HALF: reg_rdata = span_half;
      A_KEEP:      reg_rdata = keep_limit;
      A_BAND:      reg_rdata = {4'd0, band};
      A_RATIO:     reg_rdata = {table_ratio, ratio};
      A_INDEX:     reg_rdata = {4'd0, table_index};
      A_COUNT:     reg_rdata = table_count;
      A_NARROW:    reg_rdata = {5'd0, narrow_code};
      A_STATE:     reg_rdata = {4'd0, state_code};
      A_RESERVE:   reg_rdata = reserve;
      A_PRESET:    reg_rdata = preset_hold;
      A_GATE:      reg_rdata = gate_ratio;
      default:     reg_rdata = 8'd0;
    endcase
  end

endmodule
