// ----------------------------------------------------------------------------
// naiad_logic_reset_tb.sv : unknown outputs after reset
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module naiad_logic_reset_tb;

  localparam int RUN_CYCLES = 1800;
  localparam int OUTPUTS    = 13;

  logic       ref_clk   = 1'b0;
  logic       div_clk   = 1'b0;
  logic       rst_n;
  logic [3:0] n_ratio   = 4'd12;
  logic [2:0] gear      = 3'd1;
  logic [3:0] reg_addr  = 4'd0;
  logic [7:0] reg_wdata = 8'd0;
  logic       reg_we    = 1'b0;
  logic       n_ack     = 1'b0;
  logic       div_run   = 1'b0;
  logic [1:0] ack_sync  = 2'b00;

  logic [7:0] reg_rdata;
  logic [2:0] p;
  logic       n_req;
  logic [3:0] band;
  logic [2:0] gear_sel;
  logic       preset_en;
  logic       pd;
  logic       lock;
  logic       lol;
  logic       cal_fail;
  logic       bad_ratio;
  logic       clk_en;

  logic [OUTPUTS-1:0] unknown;
  logic               checking = 1'b0;
  int                 samples  = 0;

  naiad_logic dut (.*);

  // ----------------------------------------------------------------------------
  // Clocks and a divider that acknowledges every request
  // ----------------------------------------------------------------------------
  always #2 ref_clk = !ref_clk;

  always begin
    #2.05;
    if (div_run)
      div_clk = !div_clk;
  end

  always @(posedge div_clk) begin
    ack_sync <= {ack_sync[0], n_req};
    n_ack    <= ack_sync[1];
  end

  // ----------------------------------------------------------------------------
  // Sampling
  // ----------------------------------------------------------------------------
  function automatic logic is_unknown(input logic [7:0] value);
    return (^value) === 1'bx;
  endfunction

  always @(negedge ref_clk) begin
    if (checking) begin
      samples <= samples + 1;
      unknown <= unknown | {is_unknown(reg_rdata), is_unknown({5'd0, p}), is_unknown({7'd0, n_req}),
                            is_unknown({4'd0, band}), is_unknown({5'd0, gear_sel}),
                            is_unknown({7'd0, preset_en}), is_unknown({7'd0, pd}),
                            is_unknown({7'd0, lock}), is_unknown({7'd0, lol}),
                            is_unknown({7'd0, cal_fail}), is_unknown({7'd0, bad_ratio}),
                            is_unknown({7'd0, clk_en}), 1'b0};
      reg_addr <= reg_addr + 1'b1;
    end
  end

  // ----------------------------------------------------------------------------
  // Sequence
  // ----------------------------------------------------------------------------
  initial begin
    unknown = '0;
    rst_n   = 1'b0;

    // reset with div_clk stopped, as with the ring powered down
    repeat (3) @(posedge ref_clk);
    checking = 1'b1;
    repeat (10) @(posedge ref_clk);
    #0.7 rst_n = 1'b1;
    repeat (100) @(posedge ref_clk);
    div_run = 1'b1;
    repeat (RUN_CYCLES) @(posedge ref_clk);

    // reset again while both clocks run
    checking = 1'b0;
    #1.3 rst_n = 1'b0;
    repeat (2) @(posedge ref_clk);
    checking = 1'b1;
    repeat (10) @(posedge ref_clk);
    rst_n = 1'b1;
    repeat (400) @(posedge ref_clk);

    $display("reset_samples = %0d", samples);
    $display("unknown_after_reset = %0d", $countones(unknown));
    if (unknown != '0)
      $display("unknown outputs (reg_rdata p n_req band gear_sel preset_en pd lock lol cal_fail bad_ratio clk_en): %b",
               unknown[OUTPUTS-1:1]);
    $display("reset_test_complete");
    $finish;
  end

endmodule
