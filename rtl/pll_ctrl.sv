module pll_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       clk_fb,
  input  logic       dc_hi_i,
  input  logic       dc_hi_q,
  input  logic       dc_hi_ib,
  input  logic       dc_hi_qb,
  input  logic       quad_hi,
  input  logic [4:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,
  output logic       bias_en,
  output logic       cp_en,
  output logic       force_en,
  output logic [1:0] force_sel,
  output logic [4:0] band,
  output logic [4:0] icp,
  output logic [4:0] trim_i,
  output logic [4:0] trim_q,
  output logic [4:0] trim_ib,
  output logic [4:0] trim_qb,
  output logic [4:0] qtrim,
  output logic       locked,
  output logic       cal_fail,
  output logic       ready
);

  logic        rst_sync_n;
  logic        rst_fb_n;
  logic [15:0] fb_count;
  logic        stale_fb;
  logic        stale;
  logic        duty_high_i;
  logic        duty_high_q;
  logic        duty_high_ib;
  logic        duty_high_qb;
  logic        quad_late;

  logic        manual_band;
  logic        manual_icp;
  logic        manual_trim;
  logic        restart;
  logic [4:0]  band_set;
  logic [4:0]  icp_set;
  logic [4:0]  trim_i_set;
  logic [4:0]  trim_q_set;
  logic [4:0]  trim_ib_set;
  logic [4:0]  trim_qb_set;
  logic [4:0]  qtrim_set;

  logic        slip_enable;
  logic        slip_locked;
  logic        slip_loss;
  logic        trim_run;
  logic        trim_done_i;
  logic        trim_done_q;
  logic        trim_done_ib;
  logic        trim_done_qb;
  logic        quad_run;
  logic        quad_done;
  logic        trim_track;
  logic        track_allowed;
  logic        track_enable;
  logic        trim_set_held;
  logic        trim_manual;
  logic [4:0]  trim_code_i;
  logic [4:0]  trim_code_q;
  logic [4:0]  trim_code_ib;
  logic [4:0]  trim_code_qb;
  logic [4:0]  qtrim_code;
  logic        trim_end_i;
  logic        trim_end_q;
  logic        trim_end_ib;
  logic        trim_end_qb;
  logic        qtrim_end;
  logic signed [16:0] kvco_difference;
  logic [4:0]  pump_code;
  logic        pump_in_window;
  logic [4:0]  band_cal;
  logic [4:0]  icp_cal;
  logic        locked_cal;
  logic        ready_cal;
  logic        locked_seen;
  logic        ready_seen;
  logic [3:0]  state_code;
  logic [4:0]  fail_cause;
  logic [15:0] last_count;

  // reset released synchronously in each domain
  pll_ctrl_reset_sync reset_ctl (.clk(clk),    .rst_n(rst_n), .rst_sync_n(rst_sync_n));
  pll_ctrl_reset_sync reset_fb  (.clk(clk_fb), .rst_n(rst_n), .rst_sync_n(rst_fb_n));

  pll_ctrl_fb_counter fb_counter (
    .clk_fb   (clk_fb),
    .rst_fb_n (rst_fb_n),
    .clk      (clk),
    .rst_n    (rst_sync_n),
    .count    (fb_count)
  );

  pll_ctrl_watchdog watchdog (
    .clk      (clk),
    .rst_n    (rst_sync_n),
    .clk_fb   (clk_fb),
    .rst_fb_n (rst_fb_n),
    .stale    (stale_fb)
  );

  // clock crossing by two-flop synchronisers for levels
  pll_ctrl_sync2 stale_sync (.clk(clk), .rst_n(rst_sync_n), .d(stale_fb), .q(stale));
  pll_ctrl_sync2 #(.WIDTH(4)) duty_sync (
    .clk   (clk),
    .rst_n (rst_sync_n),
    .d     ({dc_hi_qb, dc_hi_ib, dc_hi_q, dc_hi_i}),
    .q     ({duty_high_qb, duty_high_ib, duty_high_q, duty_high_i})
  );
  pll_ctrl_sync2 quad_sync (.clk(clk), .rst_n(rst_sync_n), .d(quad_hi), .q(quad_late));

  pll_ctrl_registers registers (
    .clk             (clk),
    .rst_n           (rst_sync_n),
    .reg_addr        (reg_addr),
    .reg_wdata       (reg_wdata),
    .reg_we          (reg_we),
    .reg_rdata       (reg_rdata),
    .manual_band     (manual_band),
    .manual_icp      (manual_icp),
    .manual_trim     (manual_trim),
    .restart         (restart),
    .track_enable    (track_enable),
    .band_set        (band_set),
    .icp_set         (icp_set),
    .trim_i_set      (trim_i_set),
    .trim_q_set      (trim_q_set),
    .trim_ib_set     (trim_ib_set),
    .trim_qb_set     (trim_qb_set),
    .qtrim_set       (qtrim_set),
    .locked          (locked_seen),
    .cal_fail        (cal_fail),
    .ready           (ready_seen),
    .stale           (stale),
    .state_code      (state_code),
    .fail_cause      (fail_cause),
    .band            (band),
    .icp             (icp),
    .trim_i          (trim_i),
    .trim_q          (trim_q),
    .trim_ib         (trim_ib),
    .trim_qb         (trim_qb),
    .qtrim           (qtrim),
    .trim_status     ({trim_end_qb, trim_end_ib, trim_end_q, trim_end_i, qtrim_end}),
    .last_count      (last_count),
    .kvco_difference (kvco_difference)
  );

  pll_ctrl_pump_table pump_table (
    .difference (kvco_difference),
    .code       (pump_code),
    .in_window  (pump_in_window)
  );

  pll_ctrl_sequencer sequencer (
    .clk             (clk),
    .rst_n           (rst_sync_n),
    .fb_count        (fb_count),
    .stale           (stale),
    .restart         (restart),
    .manual_band     (manual_band),
    .manual_icp      (manual_icp),
    .manual_trim     (manual_trim),
    .slip_locked     (slip_locked),
    .slip_loss       (slip_loss),
    .trim_done       (trim_done_i && trim_done_q && trim_done_ib && trim_done_qb),
    .quad_done       (quad_done),
    .pump_code       (pump_code),
    .pump_in_window  (pump_in_window),
    .kvco_difference (kvco_difference),
    .slip_enable     (slip_enable),
    .trim_run        (trim_run),
    .quad_run        (quad_run),
    .trim_track      (track_allowed),
    .trim_set_held   (trim_set_held),
    .bias_en         (bias_en),
    .cp_en           (cp_en),
    .force_en        (force_en),
    .force_sel       (force_sel),
    .band            (band_cal),
    .icp             (icp_cal),
    .locked          (locked_cal),
    .ready           (ready_cal),
    .cal_fail        (cal_fail),
    .state_code      (state_code),
    .fail_cause      (fail_cause),
    .last_count      (last_count)
  );

  pll_ctrl_slip_detector slip_detector (
    .clk      (clk),
    .rst_n    (rst_sync_n),
    .enable   (slip_enable),
    .fb_count (fb_count),
    .locked   (slip_locked),
    .loss     (slip_loss)
  );

  pll_ctrl_duty_trim duty_trim_i (
    .clk       (clk),
    .rst_n     (rst_sync_n),
    .run       (trim_run),
    .track     (trim_track),
    .duty_high (duty_high_i),
    .code      (trim_code_i),
    .done      (trim_done_i),
    .at_end    (trim_end_i)
  );

  pll_ctrl_duty_trim duty_trim_q (
    .clk       (clk),
    .rst_n     (rst_sync_n),
    .run       (trim_run),
    .track     (trim_track),
    .duty_high (duty_high_q),
    .code      (trim_code_q),
    .done      (trim_done_q),
    .at_end    (trim_end_q)
  );

  pll_ctrl_duty_trim duty_trim_ib (
    .clk       (clk),
    .rst_n     (rst_sync_n),
    .run       (trim_run),
    .track     (trim_track),
    .duty_high (duty_high_ib),
    .code      (trim_code_ib),
    .done      (trim_done_ib),
    .at_end    (trim_end_ib)
  );

  pll_ctrl_duty_trim duty_trim_qb (
    .clk       (clk),
    .rst_n     (rst_sync_n),
    .run       (trim_run),
    .track     (trim_track),
    .duty_high (duty_high_qb),
    .code      (trim_code_qb),
    .done      (trim_done_qb),
    .at_end    (trim_end_qb)
  );

  // the duty search serves the Q delay trim too, a late Q clearing the trial bit
  pll_ctrl_duty_trim quad_trim (
    .clk       (clk),
    .rst_n     (rst_sync_n),
    .run       (quad_run),
    .track     (trim_track),
    .duty_high (quad_late),
    .code      (qtrim_code),
    .done      (quad_done),
    .at_end    (qtrim_end)
  );

  // tracking waits for its CONTROL bit, because a code change while the clocks run can leave a runt pulse at the outputs
  assign trim_track = track_allowed && track_enable;

  // register overrides
  assign trim_manual = manual_trim || trim_set_held;

  assign band    = manual_band ? band_set    : band_cal;
  assign icp     = manual_icp  ? icp_set     : icp_cal;
  assign trim_i  = trim_manual ? trim_i_set  : trim_code_i;
  assign trim_q  = trim_manual ? trim_q_set  : trim_code_q;
  assign trim_ib = trim_manual ? trim_ib_set : trim_code_ib;
  assign trim_qb = trim_manual ? trim_qb_set : trim_code_qb;
  assign qtrim   = trim_manual ? qtrim_set   : qtrim_code;

  // the watchdog flag gates the status outputs directly, because clk may have stopped
  assign locked = locked_cal && !stale_fb;
  assign ready  = ready_cal && !stale_fb;

  // the status register reads the synchronised flag, because reg_rdata is timed on clk
  assign locked_seen = locked_cal && !stale;
  assign ready_seen  = ready_cal && !stale;

endmodule
