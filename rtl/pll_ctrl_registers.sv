module pll_ctrl_registers (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [4:0]  reg_addr,
  input  logic [7:0]  reg_wdata,
  input  logic        reg_we,
  output logic [7:0]  reg_rdata,
  output logic        manual_band,
  output logic        manual_icp,
  output logic        manual_trim,
  output logic        restart,
  output logic        track_enable,
  output logic [4:0]  band_set,
  output logic [4:0]  icp_set,
  output logic [4:0]  trim_i_set,
  output logic [4:0]  trim_q_set,
  output logic [4:0]  trim_ib_set,
  output logic [4:0]  trim_qb_set,
  output logic [4:0]  qtrim_set,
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
  input  logic [4:0]  trim_ib,
  input  logic [4:0]  trim_qb,
  input  logic [4:0]  qtrim,
  input  logic [4:0]  trim_status,
  input  logic [15:0] last_count,
  input  logic signed [16:0] kvco_difference
);

  localparam logic [7:0] IDENTIFICATION = 8'h32;

  localparam logic [4:0] ADDR_ID          = 5'h00;
  localparam logic [4:0] ADDR_CONTROL     = 5'h01;
  localparam logic [4:0] ADDR_BAND_SET    = 5'h02;
  localparam logic [4:0] ADDR_ICP_SET     = 5'h03;
  localparam logic [4:0] ADDR_TRIM_I_SET  = 5'h04;
  localparam logic [4:0] ADDR_TRIM_Q_SET  = 5'h05;
  localparam logic [4:0] ADDR_STATUS      = 5'h06;
  localparam logic [4:0] ADDR_FAIL_CAUSE  = 5'h07;
  localparam logic [4:0] ADDR_BAND        = 5'h08;
  localparam logic [4:0] ADDR_ICP         = 5'h09;
  localparam logic [4:0] ADDR_TRIM_I      = 5'h0A;
  localparam logic [4:0] ADDR_TRIM_Q      = 5'h0B;
  localparam logic [4:0] ADDR_COUNT_LOW   = 5'h0C;
  localparam logic [4:0] ADDR_COUNT_HIGH  = 5'h0D;
  localparam logic [4:0] ADDR_KVCO_DIFF   = 5'h0E;
  localparam logic [4:0] ADDR_TRIM_IB_SET = 5'h10;
  localparam logic [4:0] ADDR_TRIM_QB_SET = 5'h11;
  localparam logic [4:0] ADDR_TRIM_IB     = 5'h12;
  localparam logic [4:0] ADDR_TRIM_QB     = 5'h13;
  localparam logic [4:0] ADDR_QTRIM_SET   = 5'h14;
  localparam logic [4:0] ADDR_QTRIM       = 5'h15;
  localparam logic [4:0] ADDR_TRIM_STATUS = 5'h16;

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
      track_enable <= 1'b0;
      band_set    <= 5'd16;
      icp_set     <= 5'd14;
      trim_i_set  <= 5'd16;
      trim_q_set  <= 5'd16;
      trim_ib_set <= 5'd16;
      trim_qb_set <= 5'd16;
      qtrim_set   <= 5'd16;
    end else begin
      restart <= reg_we && reg_addr == ADDR_CONTROL && reg_wdata[3];
      if (reg_we)
        case (reg_addr)
          ADDR_CONTROL:     {track_enable, manual_trim, manual_icp, manual_band} <= {reg_wdata[4], reg_wdata[2:0]};
          ADDR_BAND_SET:    band_set    <= reg_wdata[4:0];
          ADDR_ICP_SET:     icp_set     <= reg_wdata[4:0];
          ADDR_TRIM_I_SET:  trim_i_set  <= reg_wdata[4:0];
          ADDR_TRIM_Q_SET:  trim_q_set  <= reg_wdata[4:0];
          ADDR_TRIM_IB_SET: trim_ib_set <= reg_wdata[4:0];
          ADDR_TRIM_QB_SET: trim_qb_set <= reg_wdata[4:0];
          ADDR_QTRIM_SET:   qtrim_set   <= reg_wdata[4:0];
          default: ;
        endcase
    end

  // reads, one cycle after the address
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      reg_rdata <= '0;
    end else begin
      case (reg_addr)
        ADDR_ID:          reg_rdata <= IDENTIFICATION;
        ADDR_CONTROL:     reg_rdata <= {3'd0, track_enable, 1'b0, manual_trim, manual_icp, manual_band};
        ADDR_BAND_SET:    reg_rdata <= {3'd0, band_set};
        ADDR_ICP_SET:     reg_rdata <= {3'd0, icp_set};
        ADDR_TRIM_I_SET:  reg_rdata <= {3'd0, trim_i_set};
        ADDR_TRIM_Q_SET:  reg_rdata <= {3'd0, trim_q_set};
        ADDR_STATUS:      reg_rdata <= {state_code, stale, ready, cal_fail, locked};
        ADDR_FAIL_CAUSE:  reg_rdata <= {3'd0, fail_cause};
        ADDR_BAND:        reg_rdata <= {3'd0, band};
        ADDR_ICP:         reg_rdata <= {3'd0, icp};
        ADDR_TRIM_I:      reg_rdata <= {3'd0, trim_i};
        ADDR_TRIM_Q:      reg_rdata <= {3'd0, trim_q};
        ADDR_COUNT_LOW:   reg_rdata <= last_count[7:0];
        ADDR_COUNT_HIGH:  reg_rdata <= last_count[15:8];
        ADDR_KVCO_DIFF:   reg_rdata <= kvco_byte;
        ADDR_TRIM_IB_SET: reg_rdata <= {3'd0, trim_ib_set};
        ADDR_TRIM_QB_SET: reg_rdata <= {3'd0, trim_qb_set};
        ADDR_TRIM_IB:     reg_rdata <= {3'd0, trim_ib};
        ADDR_TRIM_QB:     reg_rdata <= {3'd0, trim_qb};
        ADDR_QTRIM_SET:   reg_rdata <= {3'd0, qtrim_set};
        ADDR_QTRIM:       reg_rdata <= {3'd0, qtrim};
        ADDR_TRIM_STATUS: reg_rdata <= {3'd0, trim_status};
        default:          reg_rdata <= '0;
      endcase
    end

endmodule
