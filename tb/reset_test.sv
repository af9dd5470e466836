module pll_ctrl_reset_test;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       clk_fb = 1'b0;
  logic       fb_running = 1'b0;
  logic       dc_hi_i = 1'b0;
  logic       dc_hi_q = 1'b0;
  logic       dc_hi_ib = 1'b0;
  logic       dc_hi_qb = 1'b0;
  logic       quad_hi = 1'b0;
  logic [4:0] reg_addr = 5'h00;
  logic [7:0] reg_wdata = 8'h00;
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

  pll_ctrl dut (.*);

  // 62.5 MHz control clock and a 135 MHz feedback clock unrelated to it
  always #8000 clk = ~clk;
  always #3700 if (fb_running) clk_fb = ~clk_fb;

  logic [14:0] unknown;
  integer      count;

  task automatic check(input string moment);
    logic [14:0] now;
    now = {$isunknown(reg_rdata), $isunknown(bias_en), $isunknown(cp_en), $isunknown(force_en),
           $isunknown(force_sel), $isunknown(band), $isunknown(icp), $isunknown(trim_i),
           $isunknown(trim_q), $isunknown(trim_ib), $isunknown(trim_qb), $isunknown(qtrim),
           $isunknown(locked), $isunknown(cal_fail), $isunknown(ready)};
    if (now != '0) $display("unknown outputs %b %s", now, moment);
    unknown = unknown | now;
  endtask

  initial begin
    unknown = '0;

    // reset from the power-up state, before any clock edge
    #1000 rst_n = 1'b0;
    #100 check("with reset asserted before a clock edge");
    repeat (4) @(posedge clk);
    #100 check("with reset held");

    // release with the feedback clock stopped
    rst_n = 1'b1;
    repeat (3) @(posedge clk);
    #100 check("just after the release");
    repeat (300) @(posedge clk);
    #100 check("after bias settling without feedback");

    // feedback running, then reset in the middle of the bank search
    fb_running = 1'b1;
    repeat (2000) @(posedge clk);
    #100 check("during the bank search");
    #3333 rst_n = 1'b0;
    #100 check("with reset asserted during the bank search");
    repeat (4) @(posedge clk);
    rst_n = 1'b1;
    repeat (600) @(posedge clk);
    #100 check("after a second release");

    count = 0;
    for (int i = 0; i < $bits(unknown); i++) count += unknown[i];
    $display("unknown_outputs = %0d", count);
    $finish;
  end

endmodule
