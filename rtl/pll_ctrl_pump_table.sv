module pll_ctrl_pump_table (
  input  logic signed [16:0] difference,
  output logic [4:0]         code,
  output logic               in_window
);

  // counts outside these leave Icp.Kvco beyond -25 % or +22 % at every code
  localparam int DIFFERENCE_MIN = 25;
  localparam int DIFFERENCE_MAX = 249;

  // smallest count difference that each code serves best
  function automatic logic [7:0] lowest_difference(input logic [4:0] index);
    case (index)
      5'd0: lowest_difference = 8'd190;
      5'd1: lowest_difference = 8'd164;
      5'd2: lowest_difference = 8'd145;
      5'd3: lowest_difference = 8'd130;
      5'd4: lowest_difference = 8'd118;
      5'd5: lowest_difference = 8'd107;
      5'd6: lowest_difference = 8'd99;
      5'd7: lowest_difference = 8'd92;
      5'd8: lowest_difference = 8'd85;
      5'd9: lowest_difference = 8'd80;
      5'd10: lowest_difference = 8'd75;
      5'd11: lowest_difference = 8'd71;
      5'd12: lowest_difference = 8'd67;
      5'd13: lowest_difference = 8'd64;
      5'd14: lowest_difference = 8'd60;
      5'd15: lowest_difference = 8'd58;
      5'd16: lowest_difference = 8'd55;
      5'd17: lowest_difference = 8'd53;
      5'd18: lowest_difference = 8'd51;
      5'd19: lowest_difference = 8'd49;
      5'd20: lowest_difference = 8'd47;
      5'd21: lowest_difference = 8'd45;
      5'd22: lowest_difference = 8'd44;
      5'd23: lowest_difference = 8'd42;
      5'd24: lowest_difference = 8'd41;
      5'd25: lowest_difference = 8'd40;
      5'd26: lowest_difference = 8'd38;
      5'd27: lowest_difference = 8'd37;
      5'd28: lowest_difference = 8'd36;
      5'd29: lowest_difference = 8'd35;
      5'd30: lowest_difference = 8'd34;
      5'd31: lowest_difference = 8'd25;
    endcase
  endfunction

  assign in_window = difference >= 17'(DIFFERENCE_MIN) && difference <= 17'(DIFFERENCE_MAX);

  // the lowest code whose bound is met, since the bounds fall with the code
  always_comb begin
    code = 5'd31;
    for (int i = 31; i >= 0; i--)
      if (difference >= $signed({9'b0, lowest_difference(5'(i))}))
        code = 5'(i);
  end

endmodule
