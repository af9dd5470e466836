module pll_ctrl_watchdog (
  input  logic clk,
  input  logic rst_n,
  input  logic clk_fb,
  input  logic rst_fb_n,
  output logic stale
);

  logic       heartbeat;
  logic       heartbeat_sync;
  logic       heartbeat_seen;
  logic [4:0] quiet_cycles;

  // control-clock heartbeat
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) heartbeat <= 1'b0;
    else        heartbeat <= ~heartbeat;

  // clock crossing by two-flop synchroniser for a level
  pll_ctrl_sync2 heartbeat_sync_flops (
    .clk   (clk_fb),
    .rst_n (rst_fb_n),
    .d     (heartbeat),
    .q     (heartbeat_sync)
  );

  // feedback cycles since the last heartbeat
  always_ff @(posedge clk_fb or negedge rst_fb_n)
    if (!rst_fb_n) begin
      heartbeat_seen <= 1'b0;
      quiet_cycles   <= '0;
      stale          <= 1'b0;
    end else begin
      heartbeat_seen <= heartbeat_sync;
      if (heartbeat_sync != heartbeat_seen) begin
        quiet_cycles <= '0;
        stale        <= 1'b0;
      end else if (quiet_cycles == 5'd31) begin
        stale <= 1'b1;
      end else begin
        quiet_cycles <= quiet_cycles + 5'd1;
      end
    end

endmodule
