module pll_ctrl_fb_counter (
  input  logic        clk_fb,
  input  logic        rst_fb_n,
  input  logic        clk,
  input  logic        rst_n,
  output logic [15:0] count
);

  logic [15:0] binary_fb;
  logic [15:0] binary_next;
  logic [15:0] gray_fb;
  logic [15:0] gray_sync;
  logic [15:0] count_next;

  assign binary_next = binary_fb + 16'd1;

  // gray code straight from a flop
  always_ff @(posedge clk_fb or negedge rst_fb_n)
    if (!rst_fb_n) begin
      binary_fb <= '0;
      gray_fb   <= '0;
    end else begin
      binary_fb <= binary_next;
      gray_fb   <= binary_next ^ (binary_next >> 1);
    end

  // clock crossing by gray count and two-flop synchroniser
  pll_ctrl_sync2 #(.WIDTH(16)) gray_sync_flops (
    .clk   (clk),
    .rst_n (rst_n),
    .d     (gray_fb),
    .q     (gray_sync)
  );

  // back to binary
  always_comb
    for (int i = 0; i < 16; i++)
      count_next[i] = ^(gray_sync >> i);

  // registered so that the conversion and the sequencer's window decisions each get a clk cycle
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) count <= '0;
    else        count <= count_next;

endmodule
