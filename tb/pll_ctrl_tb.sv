module pll_ctrl_tb;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       clk_fb = 1'b0;
  logic       dc_hi_i = 1'b0;
  logic       dc_hi_q = 1'b0;
  logic       dc_hi_ib = 1'b0;
  logic       dc_hi_qb = 1'b0;
  logic       quad_hi = 1'b0;
  logic [4:0] reg_addr = '0;
  logic [7:0] reg_wdata = '0;
  logic       reg_we = 1'b0;
  logic [7:0] reg_rdata;
  logic       bias_en;
  logic       cp_en;
  logic       force_en;
  logic [1:0] force_sel;
  logic [4:0] band;
  logic [4:0] icp;
  logic [4:0] trim_i;
  logic [4:0] trim_q;
  logic [4:0] trim_ib;
  logic [4:0] trim_qb;
  logic [4:0] qtrim;
  logic       locked;
  logic       cal_fail;
  logic       ready;

  // feedback edges of one reference period, in ps from its start
  logic   fire = 1'b0;
  integer edge_count = 0;
  integer edge_first = 0;
  integer edge_second = 0;

  localparam integer HIGH_PS = 2000;

  // scheduled without blocking, so that a pulse may run into the next period
  always @(fire) begin
    if (edge_count > 0) begin
      clk_fb <= #(edge_first) 1'b1;
      clk_fb <= #(edge_first + HIGH_PS) 1'b0;
    end
    if (edge_count > 1) begin
      clk_fb <= #(edge_second) 1'b1;
      clk_fb <= #(edge_second + HIGH_PS) 1'b0;
    end
  end

  pll_ctrl dut (.*);

endmodule
