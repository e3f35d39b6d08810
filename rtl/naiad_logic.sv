// ----------------------------------------------------------------------------
// naiad_logic.sv : top of the PLL control logic
// ----------------------------------------------------------------------------
module naiad_logic (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       div_clk,
  input  logic [3:0] n_ratio,
  input  logic [2:0] gear,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,
  output logic [2:0] p,
  output logic       n_req,
  input  logic       n_ack,
  output logic [3:0] band,
  output logic [2:0] gear_sel,
  output logic       preset_en,
  output logic       pd,
  output logic       lock,
  output logic       lol,
  output logic       cal_fail,
  output logic       bad_ratio,
  output logic       clk_en
);

  localparam int WIDTH = 12;

  logic             rst_n_sync;
  logic [WIDTH-1:0] gray;
  logic [WIDTH-1:0] div_count;
  logic [3:0]       wanted;
  logic             bad_event;
  logic             ack_sync;
  logic             track_next;
  logic             lol_event;
  logic             reselect_en;
  logic             recal;
  logic [2:0]       fast_code;
  logic [2:0]       narrow_code;
  logic [7:0]       fast_hold;
  logic [7:0]       preset_hold;
  logic [7:0]       span_half;
  logic [7:0]       keep_limit;
  logic [7:0]       gate_ratio;
  logic [7:0]       reserve;
  logic [3:0]       table_index;
  logic [7:0]       table_count;
  logic [3:0]       ratio;
  logic [3:0]       table_ratio;
  logic [3:0]       band_held;
  logic [3:0]       band_next;
  logic [2:0]       gear_next;
  logic             preset_next;
  logic             enable;
  logic [3:0]       state_code;
  logic             ref_ok;
  logic             locked;
  logic             lol_held;
  logic             clk_en_held;

  // narrow code 0 opens the loop, above 4 the bandwidth grows past its budget
  assign narrow_code = (gear == 3'd0) ? 3'd1 : (gear > 3'd4) ? 3'd4 : gear;
  assign p           = ratio[2:0];

  naiad_reset_sync reset_ref (
    .clk        (ref_clk),
    .rst_n      (rst_n),
    .rst_n_sync (rst_n_sync)
  );

  // ----------------------------------------------------------------------------
  // Divided-edge count
  // ----------------------------------------------------------------------------
  naiad_edge_counter #(.WIDTH(WIDTH)) counter (
    .div_clk (div_clk),
    .rst_n   (rst_n),
    .gray    (gray)
  );

  naiad_gray_capture #(.WIDTH(WIDTH)) capture (
    .ref_clk (ref_clk),
    .rst_n   (rst_n_sync),
    .gray    (gray),
    .count   (div_count)
  );

  // ----------------------------------------------------------------------------
  // Control
  // ----------------------------------------------------------------------------
  naiad_ratio_input ratio_input (
    .ref_clk   (ref_clk),
    .rst_n     (rst_n_sync),
    .n_ratio   (n_ratio),
    .n_ack     (n_ack),
    .wanted    (wanted),
    .bad_event (bad_event),
    .ack_sync  (ack_sync)
  );

  naiad_sequencer #(.WIDTH(WIDTH)) sequencer (
    .ref_clk     (ref_clk),
    .rst_n       (rst_n_sync),
    .div_count   (div_count),
    .ack_sync    (ack_sync),
    .wanted      (wanted),
    .recal       (recal),
    .lol_event   (lol_event),
    .lock        (locked),
    .reselect_en (reselect_en),
    .fast_code   (fast_code),
    .narrow_code (narrow_code),
    .fast_hold   (fast_hold),
    .preset_hold (preset_hold),
    .span_half   (span_half),
    .keep_limit  (keep_limit),
    .gate_ratio  (gate_ratio),
    .reserve     (reserve),
    .table_index (table_index),
    .band_next   (band_next),
    .gear_next   (gear_next),
    .preset_next (preset_next),
    .enable      (enable),
    .ratio       (ratio),
    .table_ratio (table_ratio),
    .n_req       (n_req),
    .track_next  (track_next),
    .cal_fail    (cal_fail),
    .band        (band_held),
    .table_count (table_count),
    .state_code  (state_code)
  );

  naiad_lock_detect #(.WIDTH(WIDTH)) lock_detect (
    .ref_clk   (ref_clk),
    .rst_n     (rst_n_sync),
    .div_count (div_count),
    .track     (track_next),
    .ref_ok    (ref_ok),
    .lock      (locked),
    .lol_event (lol_event)
  );

  // ----------------------------------------------------------------------------
  // Reference watchdog
  // ----------------------------------------------------------------------------
  naiad_ref_watchdog watchdog (
    .ref_clk   (ref_clk),
    .rst_n_ref (rst_n_sync),
    .div_clk   (div_clk),
    .rst_n     (rst_n),
    .ref_ok    (ref_ok)
  );

  // A stopped ref_clk leaves the flops behind these outputs as they were,
  // so the watchdog's alarm, through ref_ok, drops lock and clk_en and
  // raises lol here without a clock (naiad_clkgate retimes clk_en onto the
  // ring). ref_ok is released only after those flops have caught up.
  assign lock   = locked & ref_ok;
  assign lol    = lol_held | !ref_ok;
  assign clk_en = clk_en_held & ref_ok;

  // ----------------------------------------------------------------------------
  // Registers and analog outputs
  // ----------------------------------------------------------------------------
  naiad_regs regs (
    .ref_clk     (ref_clk),
    .rst_n       (rst_n_sync),
    .reg_addr    (reg_addr),
    .reg_wdata   (reg_wdata),
    .reg_we      (reg_we),
    .reg_rdata   (reg_rdata),
    .lock        (lock),
    .lol_event   (lol_event),
    .bad_event   (bad_event),
    .cal_fail    (cal_fail),
    .preset_en   (preset_en),
    .pd          (pd),
    .clk_en      (clk_en),
    .band        (band_held),
    .ratio       (ratio),
    .table_ratio (table_ratio),
    .table_count (table_count),
    .narrow_code (narrow_code),
    .state_code  (state_code),
    .reselect_en (reselect_en),
    .recal       (recal),
    .fast_code   (fast_code),
    .fast_hold   (fast_hold),
    .preset_hold (preset_hold),
    .span_half   (span_half),
    .keep_limit  (keep_limit),
    .gate_ratio  (gate_ratio),
    .reserve     (reserve),
    .table_index (table_index),
    .lol         (lol_held),
    .bad_ratio   (bad_ratio)
  );

  naiad_analog_out analog_out (
    .ref_clk     (ref_clk),
    .rst_n       (rst_n_sync),
    .band_next   (band_next),
    .gear_next   (gear_next),
    .preset_next (preset_next),
    .enable      (enable),
    .band        (band),
    .gear_sel    (gear_sel),
    .preset_en   (preset_en),
    .pd          (pd),
    .clk_en      (clk_en_held)
  );

endmodule
