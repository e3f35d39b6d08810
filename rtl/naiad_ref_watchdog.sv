// ----------------------------------------------------------------------------
// naiad_ref_watchdog.sv : stopped-reference alarm clocked by div_clk
// ----------------------------------------------------------------------------
module naiad_ref_watchdog (
  input  logic ref_clk,
  input  logic rst_n_ref,
  input  logic div_clk,
  input  logic rst_n,
  output logic ref_ok
);

  // Quiet div_clk cycles that raise the alarm, from the vco bench's band
  // tables. The fastest div_clk, band 15 at vdd at ff (7.32 GHz / 8,
  // 915 MHz), sees the reference move every 3 to 5 cycles. With the two
  // flops and the compare, the alarm follows the last reference edge by 9
  // cycles, 9.8 ns there and 89 ns at the slowest, band 0 at 0 V at ss
  // (1.52 GHz / 15, 101 MHz).
  localparam logic [2:0] QUIET = 3'd6;

  logic       rst_n_div;
  logic [2:0] turn;
  logic [2:0] meta;
  logic [2:0] seen;
  logic [2:0] last;
  logic [2:0] quiet;
  logic       alarm;

  // ----------------------------------------------------------------------------
  // Reference edges
  // ----------------------------------------------------------------------------
  // A lone toggle sampled near half its rate looks still: with div_clk at
  // 125 MHz it never moves. The three-flop Johnson count repeats every six
  // edges, one bit changing on each, so it is seen to move down to a
  // div_clk of a fifth of the reference (50 MHz).
  always_ff @(posedge ref_clk or negedge rst_n_ref) begin
    if (!rst_n_ref)
      turn <= '0;
    else
      turn <= {turn[1:0], !turn[2]};
  end

  // ----------------------------------------------------------------------------
  // Quiet count on div_clk
  // ----------------------------------------------------------------------------
  naiad_reset_sync reset_div (
    .clk        (div_clk),
    .rst_n      (rst_n),
    .rst_n_sync (rst_n_div)
  );

  always_ff @(posedge div_clk or negedge rst_n_div) begin
    if (!rst_n_div) begin
      meta  <= '0;
      seen  <= '0;
      last  <= '0;
      quiet <= '0;
      alarm <= 1'b0;
    end else begin
      meta <= turn;
      seen <= meta;
      last <= seen;
      if (seen != last) begin
        quiet <= '0;
        alarm <= 1'b0;
      end else if (quiet == QUIET - 1'b1) begin
        alarm <= 1'b1;
      end else begin
        quiet <= quiet + 1'b1;
      end
    end
  end

  // ----------------------------------------------------------------------------
  // Alarm into the ref_clk domain
  // ----------------------------------------------------------------------------
  // A stopped ref_clk can clock nothing, so the alarm clears ref_ok at once
  // through the flops' asynchronous reset. ref_clk releases it two edges
  // after the alarm falls, by which time the lock detector has flagged the
  // loss and the sequencer has lowered its enable.
  naiad_reset_sync reset_ok (
    .clk        (ref_clk),
    .rst_n      (!alarm),
    .rst_n_sync (ref_ok)
  );

endmodule
