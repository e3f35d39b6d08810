// ----------------------------------------------------------------------------
// naiad_sequencer.sv : start-up, band table, ratio and gear control
// ----------------------------------------------------------------------------
module naiad_sequencer #(
  parameter int WIDTH = 12
) (
  input  logic             ref_clk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] div_count,
  input  logic             ack_sync,
  input  logic [3:0]       wanted,
  input  logic             recal,
  input  logic             lol_event,
  input  logic             lock,
  input  logic             reselect_en,
  input  logic [2:0]       fast_code,
  input  logic [2:0]       narrow_code,
  input  logic [7:0]       fast_hold,
  input  logic [7:0]       preset_hold,
  input  logic [7:0]       span_half,
  input  logic [7:0]       keep_limit,
  input  logic [7:0]       gate_ratio,
  input  logic [7:0]       reserve,
  input  logic [3:0]       table_index,
  output logic [3:0]       band_next,
  output logic [2:0]       gear_next,
  output logic             preset_next,
  output logic             enable,
  output logic [3:0]       ratio,
  output logic [3:0]       table_ratio,
  output logic             n_req,
  output logic             track_next,
  output logic             cal_fail,
  output logic [3:0]       band,
  output logic [7:0]       table_count,
  output logic [3:0]       state_code
);

  // ----------------------------------------------------------------------------
  // Timing
  // ----------------------------------------------------------------------------
  localparam logic [7:0] BIAS_CYCLES   = 8'd64;
  localparam logic [7:0] PRESET_CYCLES = 8'd16;
  localparam logic [7:0] BAND_SETTLE   = 8'd16;
  localparam logic [7:0] BAND_COUNT    = 8'd64;
  localparam logic [7:0] ACK_TIMEOUT   = 8'd255;
  localparam logic [7:0] START_EDGES   = 8'd8;
  localparam logic [1:0] GATE_CYCLES   = 2'd3;

  typedef enum logic [3:0] {
    S_BIAS   = 4'd0,
    S_PRESET = 4'd1,
    S_SEARCH = 4'd2,
    S_CHOOSE = 4'd3,
    S_SETTLE = 4'd4,
    S_FAST   = 4'd5,
    S_RUN    = 4'd6,
    S_FAIL   = 4'd7,
    S_GATE   = 4'd8
  } state_t;

  typedef enum logic [1:0] {
    R_IDLE   = 2'd0,
    R_TOGGLE = 2'd1,
    R_WAIT   = 2'd2
  } request_t;

  state_t           state;
  state_t           state_next;
  request_t         request;
  logic [7:0]       timer;
  logic [7:0]       preset_age;
  logic [3:0]       search_band;
  logic [WIDTH-1:0] snap;
  logic [7:0]       counts [16];
  logic [3:0]       choose_ratio;
  logic [3:0]       fail_ratio;
  logic [3:0]       best_band;
  logic [12:0]      best_distance;
  logic             best_valid;
  logic             requested;
  logic             reselect;
  logic [1:0]       gate_age;

  logic             request_busy;
  logic             ack_idle;
  logic             running;
  logic             deciding;
  logic             pending;
  logic             keep;
  logic             gated;
  logic             quiet;
  logic             gate_wait;
  logic             restart;
  logic             take_reselect;
  logic             issue;
  logic [3:0]       issue_ratio;
  logic [WIDTH-1:0] edges;
  logic [7:0]       measured;
  logic [11:0]      keep_distance;
  logic [13:0]      keep_charged;
  logic [11:0]      scan_distance;
  logic [12:0]      scan_weight;
  logic             scan_below;
  logic             scan_far;
  logic             scan_eligible;
  logic [13:0]      keep_bound;
  logic [11:0]      span_bound;
  logic [11:0]      reserve_bound;

  // ----------------------------------------------------------------------------
  // Distances, in ring cycles over a counting window
  // ----------------------------------------------------------------------------
  function automatic logic [11:0] distance(input logic [7:0] count,
                                           input logic [3:0] count_ratio,
                                           input logic [3:0] target_ratio);
    logic signed [13:0] gap;
    gap = $signed({2'b00, 12'(count) * 12'(count_ratio)})
          - $signed({4'b0000, target_ratio, 6'b000000});
    distance = (gap < 0) ? 12'(-gap) : 12'(gap);
  endfunction

  assign keep_distance = distance(counts[band], table_ratio, wanted);
  assign scan_distance = distance(counts[timer[3:0]], table_ratio, choose_ratio);
  assign keep_charged  = 14'(keep_distance + 12'(table_ratio)) << 2;
  assign keep_bound    = 14'(keep_limit) * 14'(wanted);
  assign span_bound    = span_half * choose_ratio;
  assign reserve_bound = reserve * choose_ratio;

  // The ring slows as it heats, so a band centred below the target is
  // charged the drift reserve, and bands centred above it win near-ties.
  // A band centred above by more than the reserve is charged as well,
  // since its lock point lies so low that a cooling ring takes vctrl out
  // of the tuning window.
  assign scan_below    = (12'(counts[timer[3:0]]) * 12'(table_ratio)) < {2'b00, choose_ratio, 6'd0};
  assign scan_far      = (scan_distance > reserve_bound);
  assign scan_eligible = (scan_distance <= span_bound);
  assign scan_weight   = {1'b0, scan_distance}
                         + ((scan_below || scan_far) ? {1'b0, reserve_bound} : 13'd0);

  assign request_busy = (request != R_IDLE);
  assign ack_idle     = (ack_sync == n_req);
  assign running      = (state == S_FAST) || (state == S_RUN);
  assign deciding     = running || (state == S_GATE);
  assign edges        = div_count - snap;
  assign measured     = (edges > 255) ? 8'd255 : edges[7:0];

  // A kept step is charged one count of the table, so that its lock point
  // lies inside the pump's matched range whichever way the count rounded.
  assign keep          = (keep_charged <= keep_bound);

  // A step up to a high ratio overshoots past 3.75 GHz in its first cycles,
  // so it waits behind the output gate as a band change does.
  assign gated         = (wanted > ratio) && (8'(wanted) >= gate_ratio);
  assign quiet         = !enable && (gate_age == GATE_CYCLES);

  assign take_reselect = deciding && reselect && !request_busy;
  assign pending       = (wanted != ratio) && !request_busy;
  assign gate_wait     = !quiet && (take_reselect || (pending && (!keep || gated)));
  assign restart       = deciding && !gate_wait && !take_reselect && pending && keep;

  // ----------------------------------------------------------------------------
  // Next state
  // ----------------------------------------------------------------------------
  always_comb begin
    state_next = state;
    case (state)
      S_BIAS:
        if (timer == BIAS_CYCLES - 1)
          state_next = S_PRESET;
      S_PRESET:
        if (requested && !request_busy)
          state_next = S_SEARCH;
        else if (timer == ACK_TIMEOUT)
          state_next = S_FAIL;
      S_SEARCH:
        if (timer == BAND_SETTLE + BAND_COUNT && search_band == 4'd15)
          state_next = S_CHOOSE;
      S_CHOOSE:
        if (timer == 8'd16) begin
          if (!best_valid)
            state_next = S_FAIL;
          else
            state_next = S_SETTLE;
        end
      // A re-selection or a change that leaves the new band goes on with
      // the preset held, since a release would run the fast gear on a
      // free filter until the next choice.
      S_SETTLE:
        if (reselect && !request_busy)
          state_next = S_SEARCH;
        else if (pending && !keep)
          state_next = S_CHOOSE;
        else if (timer >= PRESET_CYCLES - 1 && preset_age >= preset_hold && !request_busy)
          state_next = S_FAST;
      S_FAST, S_RUN, S_GATE:
        if (gate_wait)
          state_next = S_GATE;
        else if (take_reselect)
          state_next = S_SEARCH;
        else if (pending && keep)
          state_next = S_FAST;
        else if (pending)
          state_next = S_CHOOSE;
        else if (state == S_GATE)
          state_next = S_FAST;
        else if (state == S_FAST && timer >= fast_hold - 1)
          state_next = S_RUN;
      S_FAIL:
        if (reselect)
          state_next = S_PRESET;
        else if (wanted != fail_ratio && !request_busy)
          state_next = S_CHOOSE;
      default:
        state_next = S_BIAS;
    endcase
  end

  assign track_next = (state_next == S_FAST || state_next == S_RUN) && !restart;

  // ----------------------------------------------------------------------------
  // Ratio requests
  // ----------------------------------------------------------------------------
  always_comb begin
    issue       = 1'b0;
    issue_ratio = ratio;
    // The divider's retimer starts from any state, and a reset returns n_req
    // to 0 with a toggle possibly still unanswered, so the first request
    // waits for eight divided edges and p stays at its reset value until then.
    if (state == S_PRESET && !requested && !request_busy && ack_idle
        && timer >= PRESET_CYCLES && edges >= WIDTH'(START_EDGES)) begin
      issue       = 1'b1;
      issue_ratio = wanted;
    end else if (restart) begin
      issue       = 1'b1;
      issue_ratio = wanted;
    end else if (state == S_CHOOSE && state_next == S_SETTLE && choose_ratio != ratio) begin
      issue       = 1'b1;
      issue_ratio = choose_ratio;
    end
  end

  // p goes out with the request, and n_req toggles one cycle later
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      request <= R_IDLE;
      ratio   <= 4'd8;
      n_req   <= 1'b0;
    end else begin
      case (request)
        R_IDLE:
          if (issue) begin
            ratio   <= issue_ratio;
            request <= R_TOGGLE;
          end
        R_TOGGLE: begin
          n_req   <= !n_req;
          request <= R_WAIT;
        end
        default:
          if (ack_idle)
            request <= R_IDLE;
      endcase
    end
  end

  // ----------------------------------------------------------------------------
  // Sequencer
  // ----------------------------------------------------------------------------
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= S_BIAS;
      timer         <= '0;
      preset_age    <= '0;
      search_band   <= '0;
      snap          <= '0;
      band          <= '0;
      table_ratio   <= 4'd8;
      choose_ratio  <= 4'd8;
      fail_ratio    <= 4'd8;
      best_band     <= '0;
      best_distance <= '1;
      best_valid    <= 1'b0;
      requested     <= 1'b0;
      reselect      <= 1'b0;
      cal_fail      <= 1'b0;
      enable        <= 1'b0;
      gate_age      <= '0;
      for (int index = 0; index < 16; index++)
        counts[index] <= '0;
    end else begin
      state <= state_next;

      if (state_next != state || restart)
        timer <= '0;
      else if (timer != 8'hff)
        timer <= timer + 1'b1;

      // C1 reaches vmid only through R1, so every preset lasts at least
      // PRESET_HOLD + 1 cycles. A band search alone is longer than that.
      if (!preset_next)
        preset_age <= '0;
      else if (preset_age != 8'hff)
        preset_age <= preset_age + 1'b1;

      // Output enable. A step that goes out as lock rises restarts the count,
      // so the enable waits for the next lock.
      if (lol_event || !(state_next == S_FAST || state_next == S_RUN))
        enable <= 1'b0;
      else if (lock && !restart)
        enable <= 1'b1;

      if (enable)
        gate_age <= '0;
      else if (!quiet)
        gate_age <= gate_age + 1'b1;

      if (recal || (lol_event && reselect_en))
        reselect <= 1'b1;
      else if ((take_reselect && state_next == S_SEARCH) || (state == S_FAIL && reselect)
               || (state == S_SETTLE && state_next == S_SEARCH))
        reselect <= 1'b0;

      case (state)
        S_PRESET: begin
          if (timer == 8'd0)
            snap <= div_count;
          if (issue)
            requested <= 1'b1;
          if (state_next == S_FAIL) begin
            cal_fail   <= 1'b1;
            fail_ratio <= wanted;
          end
        end

        S_SEARCH:
          if (timer == BAND_SETTLE) begin
            snap <= div_count;
          end else if (timer == BAND_SETTLE + BAND_COUNT) begin
            counts[search_band] <= measured;
            search_band         <= search_band + 1'b1;
            timer               <= '0;
          end

        S_CHOOSE:
          if (timer < 8'd16) begin
            if (scan_eligible && (!best_valid || scan_weight < best_distance)) begin
              best_distance <= scan_weight;
              best_band     <= timer[3:0];
              best_valid    <= 1'b1;
            end
          end else if (!best_valid) begin
            cal_fail   <= 1'b1;
            fail_ratio <= choose_ratio;
          end else begin
            cal_fail <= 1'b0;
            band     <= best_band;
          end

        default: ;
      endcase

      // entry actions
      if (state_next == S_PRESET && state != S_PRESET)
        requested <= 1'b0;
      if (state_next == S_SEARCH && state != S_SEARCH) begin
        search_band <= '0;
        table_ratio <= ratio;
      end
      if (state_next == S_CHOOSE && state != S_CHOOSE) begin
        choose_ratio  <= wanted;
        best_distance <= '1;
        best_band     <= '0;
        best_valid    <= 1'b0;
      end
    end
  end

  // ----------------------------------------------------------------------------
  // Analog control values, registered on the falling edge outside
  // ----------------------------------------------------------------------------
  always_comb begin
    band_next   = (state == S_SEARCH) ? search_band : band;
    gear_next   = (state == S_RUN) ? narrow_code : fast_code;
    preset_next = (state == S_PRESET) || (state == S_SEARCH) || (state == S_CHOOSE)
                  || (state == S_SETTLE) || (state == S_FAIL);
  end

  assign table_count = counts[table_index];
  assign state_code  = state;

endmodule
