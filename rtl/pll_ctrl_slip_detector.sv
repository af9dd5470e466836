module pll_ctrl_slip_detector (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic [15:0] fb_count,
  output logic        locked,
  output logic        loss
);

  localparam int LOCK_CYCLES = 16 * 256;

  logic [15:0]       previous;
  logic [15:0]       advance;
  logic [3:0]        delta;
  logic signed [6:0] slip;
  logic signed [6:0] slip_next;
  logic [11:0]       clean_cycles;

  // feedback edges less two per control cycle
  assign advance   = fb_count - previous;

  // the jump after a stopped clk saturates instead of wrapping
  assign delta     = advance > 16'd15 ? 4'd15 : advance[3:0];
  assign slip_next = slip + $signed({3'b000, delta}) - 7'sd2;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      previous     <= '0;
      slip         <= '0;
      clean_cycles <= '0;
      locked       <= 1'b0;
      loss         <= 1'b0;
    end else begin
      previous <= fb_count;
      loss     <= 1'b0;
      if (!enable) begin
        slip         <= '0;
        clean_cycles <= '0;
        locked       <= 1'b0;
      end else if (!locked) begin
        // a step outside +-1 restarts the count from the present sum
        if (slip_next > 7'sd1 || slip_next < -7'sd1) begin
          slip         <= '0;
          clean_cycles <= '0;
        end else begin
          slip <= slip_next;
          if (clean_cycles == 12'(LOCK_CYCLES - 1)) locked <= 1'b1;
          else clean_cycles <= clean_cycles + 12'd1;
        end
      end else if (slip_next > 7'sd2 || slip_next < -7'sd2) begin
        slip         <= '0;
        clean_cycles <= '0;
        locked       <= 1'b0;
        loss         <= 1'b1;
      end else begin
        slip <= slip_next;
      end
    end

endmodule
