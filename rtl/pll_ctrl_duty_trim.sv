module pll_ctrl_duty_trim (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       run,
  input  logic       duty_high,
  output logic [4:0] code,
  output logic       done
);

  logic       started;
  logic [2:0] bit_index;
  logic [5:0] timer;
  logic [1:0] votes;
  logic       above;
  logic [4:0] kept;

  // majority of the last three samples of the 64-cycle step
  assign above = (votes + {1'b0, duty_high}) >= 2'd2;
  assign kept  = above ? code & ~(5'd1 << bit_index) : code;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      started   <= 1'b0;
      done      <= 1'b0;
      bit_index <= 3'd4;
      timer     <= '0;
      votes     <= '0;
      code      <= 5'd16;
    end else if (!run) begin
      started <= 1'b0;
      done    <= 1'b0;
    end else if (!started) begin
      started   <= 1'b1;
      bit_index <= 3'd4;
      timer     <= '0;
      votes     <= '0;
      code      <= 5'd16;
    end else if (!done) begin
      timer <= timer + 6'd1;
      if (timer >= 6'd61 && timer != 6'd63)
        votes <= votes + {1'b0, duty_high};
      if (timer == 6'd63) begin
        votes <= '0;
        if (bit_index == 3'd0) begin
          code <= kept;
          done <= 1'b1;
        end else begin
          code      <= kept | (5'd1 << (bit_index - 3'd1));
          bit_index <= bit_index - 3'd1;
        end
      end
    end

endmodule
