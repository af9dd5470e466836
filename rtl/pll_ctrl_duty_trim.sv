module pll_ctrl_duty_trim (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       run,
  input  logic       track,
  input  logic       duty_high,
  output logic [4:0] code,
  output logic       done,
  output logic       at_end
);

  logic       started;
  logic [2:0] bit_index;
  logic [5:0] timer;
  logic [1:0] votes;
  logic       above;
  logic [4:0] kept;
  logic       step_end;
  logic       last_valid;
  logic       last_above;
  logic       agreed;

  // majority of the last three samples of the 64-cycle step
  assign above    = (votes + {1'b0, duty_high}) >= 2'd2;
  assign kept     = above ? code & ~(5'd1 << bit_index) : code;
  assign step_end = timer == 6'd63;

  // tracking moves only on two successive majorities that agree
  assign agreed = last_valid && last_above == above;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      started    <= 1'b0;
      done       <= 1'b0;
      at_end     <= 1'b0;
      bit_index  <= 3'd4;
      timer      <= '0;
      votes      <= '0;
      last_valid <= 1'b0;
      last_above <= 1'b0;
      code       <= 5'd16;
    end else if (!run) begin
      started    <= 1'b0;
      done       <= 1'b0;
      at_end     <= 1'b0;
      last_valid <= 1'b0;
    end else if (!started) begin
      started    <= 1'b1;
      bit_index  <= 3'd4;
      timer      <= '0;
      votes      <= '0;
      last_valid <= 1'b0;
      code       <= 5'd16;
    end else if (!done || track) begin
      timer <= timer + 6'd1;
      if (timer >= 6'd61 && !step_end)
        votes <= votes + {1'b0, duty_high};
      if (step_end) begin
        votes <= '0;
        if (!done) begin
          // successive approximation from bit 4
          if (bit_index == 3'd0) begin
            code   <= kept;
            done   <= 1'b1;
            at_end <= kept == 5'd0 || kept == 5'd31;
          end else begin
            code      <= kept | (5'd1 << (bit_index - 3'd1));
            bit_index <= bit_index - 3'd1;
          end
        end else begin
          // background tracking, one code a step at most
          last_valid <= 1'b1;
          last_above <= above;
          if (agreed) begin
            if (above ? code == 5'd0 : code == 5'd31) begin
              at_end <= 1'b1;
            end else begin
              code   <= above ? code - 5'd1 : code + 5'd1;
              at_end <= 1'b0;
            end
          end
        end
      end
    end else begin
      timer      <= '0;
      votes      <= '0;
      last_valid <= 1'b0;
    end

endmodule
