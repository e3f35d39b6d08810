// ----------------------------------------------------------------------------
// naiad_lock_detect.sv : windowed lock and loss-of-lock detector
// ----------------------------------------------------------------------------
module naiad_lock_detect #(
  parameter int WIDTH = 12
) (
  input  logic             ref_clk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] div_count,
  input  logic             track,
  input  logic             ref_ok,
  output logic             lock,
  output logic             lol_event
);

  localparam int WINDOW = 256;
  localparam int EQUAL  = 4;
  localparam int WAIT   = 8;
  localparam int LEAK   = 64;

  logic [7:0]       cycle;
  logic [WIDTH-1:0] snap;
  logic [2:0]       equal;
  logic [2:0]       waited;
  logic signed [7:0] slip;
  logic [5:0]       clean;
  logic             lost;

  logic [WIDTH-1:0]  edges;
  logic signed [WIDTH:0] error;
  logic signed [7:0] step;
  logic signed [7:0] slip_next;
  logic              window_end;

  assign window_end = (cycle == 8'(WINDOW - 1));
  assign edges      = div_count - snap;
  assign error      = $signed({1'b0, edges}) - $signed((WIDTH+1)'(WINDOW));

  // a window far off counts as eight, enough to trip at once
  always_comb begin
    if (error > 8)
      step = 8'sd8;
    else if (error < -8)
      step = -8'sd8;
    else
      step = 8'(error);
  end

  assign slip_next = slip + step;

  // Windows restart whenever tracking stops, so the first one after a
  // preset, ratio change or loss of lock is a whole window.
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      cycle     <= '0;
      snap      <= '0;
      equal     <= '0;
      waited    <= '0;
      slip      <= '0;
      clean     <= '0;
      lost      <= 1'b0;
      lock      <= 1'b0;
      lol_event <= 1'b0;
    end else if (!ref_ok) begin
      // The count moved on while the reference was away, so windows restart.
      // The loss is flagged once, on the first edge back.
      cycle     <= '0;
      snap      <= div_count;
      equal     <= '0;
      waited    <= '0;
      slip      <= '0;
      clean     <= '0;
      lost      <= 1'b1;
      lock      <= 1'b0;
      lol_event <= !lost;
    end else if (!track) begin
      cycle     <= '0;
      snap      <= div_count;
      equal     <= '0;
      waited    <= '0;
      slip      <= '0;
      clean     <= '0;
      lost      <= 1'b0;
      lock      <= 1'b0;
      lol_event <= 1'b0;
    end else begin
      cycle     <= cycle + 1'b1;
      lost      <= 1'b0;
      lol_event <= 1'b0;
      if (window_end) begin
        snap <= div_count;
        if (lock) begin
          // Differences add up, and a slip leaks one count toward zero only
          // after LEAK windows without one. Every window with a difference
          // restarts that run, so a slip of one a window, or one in every 64
          // windows (61 ppm), still reaches two and trips.
          if (slip_next >= 2 || slip_next <= -2) begin
            lock      <= 1'b0;
            lol_event <= 1'b1;
            equal     <= '0;
            slip      <= '0;
            clean     <= '0;
          end else if (error != 0) begin
            slip  <= slip_next;
            clean <= '0;
          end else if (clean == 6'(LEAK - 1)) begin
            slip  <= slip - ((slip > 0) ? 8'sd1 : (slip < 0) ? -8'sd1 : 8'sd0);
            clean <= '0;
          end else begin
            clean <= clean + 1'b1;
          end
        end else if (error == 0 && equal == 3'(EQUAL - 1)) begin
          lock   <= 1'b1;
          slip   <= '0;
          clean  <= '0;
          equal  <= '0;
          waited <= '0;
        end else begin
          equal <= (error == 0) ? equal + 1'b1 : '0;

          // A relock that cannot reach its frequency never qualifies, so
          // eight windows of tracking without lock count as a loss of lock.
          if (waited == 3'(WAIT - 1)) begin
            lol_event <= 1'b1;
            waited    <= '0;
          end else begin
            waited <= waited + 1'b1;
          end
        end
      end
    end
  end

endmodule
