module pll_ctrl_registers (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [3:0]  reg_addr,
  input  logic [7:0]  reg_wdata,
  input  logic        reg_we,
  output logic [7:0]  reg_rdata,
  output logic        manual_band,
  output logic        manual_icp,
  output logic        manual_trim,
  output logic        restart,
  output logic [4:0]  band_set,
  output logic [4:0]  icp_set,
  output logic [4:0]  trim_i_set,
  output logic [4:0]  trim_q_set,
  input  logic        locked,
  input  logic        cal_fail,
  input  logic        ready,
  input  logic        stale,
  input  logic [3:0]  state_code,
  input  logic [4:0]  fail_cause,
  input  logic [4:0]  band,
  input  logic [4:0]  icp,
  input  logic [4:0]  trim_i,
  input  logic [4:0]  trim_q,
  input  logic [15:0] last_count,
  input  logic signed [16:0] kvco_difference
);

  localparam logic [7:0] IDENTIFICATION = 8'h32;

  localparam logic [3:0] ADDR_ID         = 4'h0;
  localparam logic [3:0] ADDR_CONTROL    = 4'h1;
  localparam logic [3:0] ADDR_BAND_SET   = 4'h2;
  localparam logic [3:0] ADDR_ICP_SET    = 4'h3;
  localparam logic [3:0] ADDR_TRIM_I_SET = 4'h4;
  localparam logic [3:0] ADDR_TRIM_Q_SET = 4'h5;
  localparam logic [3:0] ADDR_STATUS     = 4'h6;
  localparam logic [3:0] ADDR_FAIL_CAUSE = 4'h7;
  localparam logic [3:0] ADDR_BAND       = 4'h8;
  localparam logic [3:0] ADDR_ICP        = 4'h9;
  localparam logic [3:0] ADDR_TRIM_I     = 4'hA;
  localparam logic [3:0] ADDR_TRIM_Q     = 4'hB;
  localparam logic [3:0] ADDR_COUNT_LOW  = 4'hC;
  localparam logic [3:0] ADDR_COUNT_HIGH = 4'hD;
  localparam logic [3:0] ADDR_KVCO_DIFF  = 4'hE;

  logic [7:0] kvco_byte;

  // count difference clipped to a byte
  assign kvco_byte = kvco_difference < 0 ? 8'd0 :
                     kvco_difference > 17'sd255 ? 8'd255 : kvco_difference[7:0];

  // writes
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      manual_band <= 1'b0;
      manual_icp  <= 1'b0;
      manual_trim <= 1'b0;
      restart     <= 1'b0;
      band_set    <= 5'd16;
      icp_set     <= 5'd14;
      trim_i_set  <= 5'd16;
      trim_q_set  <= 5'd16;
    end else begin
      restart <= reg_we && reg_addr == ADDR_CONTROL && reg_wdata[3];
      if (reg_we)
        case (reg_addr)
          ADDR_CONTROL:    {manual_trim, manual_icp, manual_band} <= reg_wdata[2:0];
          ADDR_BAND_SET:   band_set   <= reg_wdata[4:0];
          ADDR_ICP_SET:    icp_set    <= reg_wdata[4:0];
          ADDR_TRIM_I_SET: trim_i_set <= reg_wdata[4:0];
          ADDR_TRIM_Q_SET: trim_q_set <= reg_wdata[4:0];
          default: ;
        endcase
    end

  // reads, one cycle after the address
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      reg_rdata <= '0;
    end else begin
      case (reg_addr)
        ADDR_ID:         reg_rdata <= IDENTIFICATION;
        ADDR_CONTROL:    reg_rdata <= {5'd0, manual_trim, manual_icp, manual_band};
        ADDR_BAND_SET:   reg_rdata <= {3'd0, band_set};
        ADDR_ICP_SET:    reg_rdata <= {3'd0, icp_set};
        ADDR_TRIM_I_SET: reg_rdata <= {3'd0, trim_i_set};
        ADDR_TRIM_Q_SET: reg_rdata <= {3'd0, trim_q_set};
        ADDR_STATUS:     reg_rdata <= {state_code, stale, ready, cal_fail, locked};
        ADDR_FAIL_CAUSE: reg_rdata <= {3'd0, fail_cause};
        ADDR_BAND:       reg_rdata <= {3'd0, band};
        ADDR_ICP:        reg_rdata <= {3'd0, icp};
        ADDR_TRIM_I:     reg_rdata <= {3'd0, trim_i};
        ADDR_TRIM_Q:     reg_rdata <= {3'd0, trim_q};
        ADDR_COUNT_LOW:  reg_rdata <= last_count[7:0];
        ADDR_COUNT_HIGH: reg_rdata <= last_count[15:8];
        ADDR_KVCO_DIFF:  reg_rdata <= kvco_byte;
        default:         reg_rdata <= '0;
      endcase
    end

endmodule
