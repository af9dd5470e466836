module pll_ctrl_sequencer (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [15:0] fb_count,
  input  logic        stale,
  input  logic        restart,
  input  logic        manual_band,
  input  logic        manual_icp,
  input  logic        manual_trim,
  input  logic        slip_locked,
  input  logic        slip_loss,
  input  logic        trim_done,
  input  logic        quad_done,
  input  logic [4:0]  pump_code,
  input  logic        pump_in_window,
  output logic signed [16:0] kvco_difference,
  output logic        slip_enable,
  output logic        trim_run,
  output logic        quad_run,
  output logic        trim_track,
  output logic        trim_set_held,
  output logic        bias_en,
  output logic        cp_en,
  output logic        force_en,
  output logic [1:0]  force_sel,
  output logic [4:0]  band,
  output logic [4:0]  icp,
  output logic        locked,
  output logic        ready,
  output logic        cal_fail,
  output logic [3:0]  state_code,
  output logic [4:0]  fail_cause,
  output logic [15:0] last_count
);

  localparam int BIAS_CYCLES     = 256;
  localparam int SETTLE_CYCLES   = 16;
  localparam int BAND_WINDOW     = 1024;
  localparam int KVCO_WINDOW     = 4096;
  localparam int RETURN_CYCLES   = 256;
  localparam int ACQUIRE_CYCLES  = 32 * 256;
  localparam int TARGET_COUNT    = 2048;
  localparam int KVCO_TARGET     = 4 * TARGET_COUNT;
  localparam int REACH_COUNT     = 16;
  localparam int RECAL_LIMIT     = 3;

  localparam logic [1:0] FORCE_LOW  = 2'd1;
  localparam logic [1:0] FORCE_MID  = 2'd2;
  localparam logic [1:0] FORCE_HIGH = 2'd3;

  // fail_cause bits
  localparam int NO_EDGE      = 0;
  localparam int OUT_OF_REACH = 1;
  localparam int KVCO_RANGE   = 2;
  localparam int TIMEOUT      = 3;
  localparam int REPEATED     = 4;

  typedef enum logic [3:0] {
    S_BIAS      = 4'd1,
    S_BAND      = 4'd2,
    S_NEIGHBOUR = 4'd3,
    S_KVCO_MID  = 4'd4,
    S_KVCO_SIDE = 4'd5,
    S_PUMP_CODE = 4'd6,
    S_RETURN    = 4'd7,
    S_ACQUIRE   = 4'd8,
    S_TRIM      = 4'd9,
    S_READY     = 4'd10,
    S_FAIL      = 4'd11,
    S_QUAD      = 4'd12
  } state_t;

  state_t      state;
  logic [12:0] timer;
  logic        settling;
  logic [15:0] snapshot;
  logic [15:0] window_count;
  logic        window_done;
  logic [2:0]  bit_index;
  logic [4:0]  band_q;
  logic [4:0]  icp_q;
  logic [4:0]  trial_band;
  logic [15:0] trial_count;
  logic        below_target;
  logic        side_high;
  logic [15:0] mid_count;
  logic        retried;
  logic [1:0]  recal_count;
  logic [15:0] held_cycles;
  logic        locked_q;
  logic        ready_q;

  logic        trial_kept;
  logic [4:0]  trial_cleared;
  logic [15:0] window_distance;
  logic [15:0] trial_distance;
  logic        neighbour_nearer;
  logic [15:0] chosen_count;
  logic        retry_possible;
  logic [4:0]  retry_band;
  state_t      after_band;
  logic [12:0] after_band_timer;

  function automatic logic [15:0] distance(input logic [15:0] count);
    distance = count >= 16'(TARGET_COUNT) ? count - 16'(TARGET_COUNT) : 16'(TARGET_COUNT) - count;
  endfunction

  // window count
  assign window_count = fb_count - snapshot;
  assign window_done  = !settling && timer == '0;

  // bank search decisions
  assign trial_kept       = window_count >= 16'(TARGET_COUNT);
  assign trial_cleared    = band_q & ~(5'd1 << bit_index);
  assign window_distance  = distance(window_count);
  assign trial_distance   = distance(trial_count);
  assign neighbour_nearer = window_distance < trial_distance;
  assign chosen_count     = neighbour_nearer ? window_count : trial_count;

  // neighbouring band across the target for a second acquisition
  assign retry_band     = below_target ? band_q - 5'd1 : band_q + 5'd1;
  assign retry_possible = !retried && !manual_band &&
                          !(below_target && band_q == 5'd0) && !(!below_target && band_q == 5'd31);

  // a manual pump code skips the Kvco count
  always_comb
    if (manual_icp) begin
      after_band       = S_RETURN;
      after_band_timer = 13'(RETURN_CYCLES - 1);
    end else begin
      after_band       = S_KVCO_MID;
      after_band_timer = 13'(SETTLE_CYCLES - 1);
    end

  // bank search from band 16, or the Kvco count under a manual band
  task automatic start_band_search();
    settling <= 1'b1;
    if (manual_band) begin
      state <= after_band;
      timer <= after_band_timer;
    end else begin
      state     <= S_BAND;
      timer     <= 13'(SETTLE_CYCLES - 1);
      band_q    <= 5'd16;
      bit_index <= 3'd4;
    end
  endtask

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state        <= S_BIAS;
      timer        <= 13'(BIAS_CYCLES - 1);
      settling     <= 1'b0;
      snapshot     <= '0;
      bit_index    <= 3'd4;
      band_q       <= 5'd16;
      icp_q        <= 5'd14;
      trial_band   <= 5'd16;
      trial_count  <= '0;
      below_target <= 1'b0;
      side_high    <= 1'b1;
      mid_count    <= '0;
      kvco_difference <= '0;
      retried      <= 1'b0;
      recal_count  <= '0;
      held_cycles  <= '0;
      locked_q     <= 1'b0;
      ready_q      <= 1'b0;
      cal_fail     <= 1'b0;
      fail_cause   <= '0;
      last_count   <= '0;
      slip_enable  <= 1'b0;
      trim_run     <= 1'b0;
      quad_run     <= 1'b0;
    end else if (restart) begin
      state        <= S_BIAS;
      timer        <= 13'(BIAS_CYCLES - 1);
      settling     <= 1'b0;
      retried      <= 1'b0;
      recal_count  <= '0;
      locked_q     <= 1'b0;
      ready_q      <= 1'b0;
      cal_fail     <= 1'b0;
      fail_cause   <= '0;
      slip_enable  <= 1'b0;
      trim_run     <= 1'b0;
      quad_run     <= 1'b0;
    end else begin
      // window timing shared by the counting states
      if (settling) begin
        if (timer == '0) begin
          settling <= 1'b0;
          snapshot <= fb_count;
          timer    <= state == S_BAND || state == S_NEIGHBOUR ? 13'(BAND_WINDOW - 1) : 13'(KVCO_WINDOW - 1);
        end else begin
          timer <= timer - 13'd1;
        end
      end else if (timer != '0) begin
        timer <= timer - 13'd1;
      end

      case (state)
        S_BIAS:
          if (timer == '0) start_band_search();

        // binary search, a bit kept while the count reaches the target
        S_BAND:
          if (window_done) begin
            last_count  <= window_count;
            trial_band  <= band_q;
            trial_count <= window_count;
            settling    <= 1'b1;
            timer       <= 13'(SETTLE_CYCLES - 1);
            if (window_count == '0) begin
              state                <= S_FAIL;
              fail_cause[NO_EDGE]  <= 1'b1;
            end else if (bit_index != 3'd0) begin
              band_q    <= (trial_kept ? band_q : trial_cleared) | (5'd1 << (bit_index - 3'd1));
              bit_index <= bit_index - 3'd1;
            end else if (trial_kept && band_q == 5'd31) begin
              // no band lies below the target, so there is no neighbour to count
              below_target <= 1'b0;
              if (distance(window_count) > 16'(REACH_COUNT)) begin
                state                     <= S_FAIL;
                fail_cause[OUT_OF_REACH]  <= 1'b1;
              end else begin
                state <= after_band;
                timer <= after_band_timer;
              end
            end else begin
              state  <= S_NEIGHBOUR;
              band_q <= trial_kept ? band_q + 5'd1 : band_q - 5'd1;
            end
          end

        // sixth window on the band across the target
        S_NEIGHBOUR:
          if (window_done) begin
            last_count <= window_count;
            settling   <= 1'b1;
            timer      <= 13'(SETTLE_CYCLES - 1);
            if (!neighbour_nearer) band_q <= trial_band;
            below_target <= chosen_count < 16'(TARGET_COUNT);
            if (window_count == '0) begin
              state               <= S_FAIL;
              fail_cause[NO_EDGE] <= 1'b1;
            end else if (distance(chosen_count) > 16'(REACH_COUNT)) begin
              state                    <= S_FAIL;
              fail_cause[OUT_OF_REACH] <= 1'b1;
            end else begin
              state <= after_band;
              timer <= after_band_timer;
            end
          end

        // Kvco count at mid, then on the lock point's side
        S_KVCO_MID:
          if (window_done) begin
            last_count <= window_count;
            mid_count  <= window_count;
            side_high  <= window_count < 16'(KVCO_TARGET);
            settling   <= 1'b1;
            timer      <= 13'(SETTLE_CYCLES - 1);
            if (window_count == '0) begin
              state               <= S_FAIL;
              fail_cause[NO_EDGE] <= 1'b1;
            end else begin
              state <= S_KVCO_SIDE;
            end
          end

        S_KVCO_SIDE:
          if (window_done) begin
            last_count      <= window_count;
            kvco_difference <= side_high ? $signed({1'b0, window_count}) - $signed({1'b0, mid_count})
                                         : $signed({1'b0, mid_count}) - $signed({1'b0, window_count});
            if (window_count == '0) begin
              state               <= S_FAIL;
              fail_cause[NO_EDGE] <= 1'b1;
            end else begin
              state <= S_PUMP_CODE;
            end
          end

        S_PUMP_CODE:
          if (!pump_in_window) begin
            state                  <= S_FAIL;
            fail_cause[KVCO_RANGE] <= 1'b1;
          end else begin
            icp_q <= pump_code;
            state <= S_RETURN;
            timer <= 13'(RETURN_CYCLES - 1);
          end

        // back at the mid force voltage before the pump takes over
        S_RETURN:
          if (timer == '0) begin
            state       <= S_ACQUIRE;
            timer       <= 13'(ACQUIRE_CYCLES - 1);
            slip_enable <= 1'b1;
          end

        S_ACQUIRE:
          if (slip_locked) begin
            locked_q <= 1'b1;
            if (manual_trim) state <= S_READY;
            else             state <= S_TRIM;
            trim_run <= !manual_trim;
            ready_q  <= manual_trim;
            held_cycles <= '0;
          end else if (timer == '0) begin
            slip_enable <= 1'b0;
            if (retry_possible) begin
              retried  <= 1'b1;
              band_q   <= retry_band;
              settling <= 1'b1;
              state    <= after_band;
              timer    <= after_band_timer;
            end else begin
              state               <= S_FAIL;
              fail_cause[TIMEOUT] <= 1'b1;
            end
          end

        S_TRIM, S_QUAD, S_READY:
          if (slip_loss || stale) begin
            locked_q    <= 1'b0;
            ready_q     <= 1'b0;
            slip_enable <= 1'b0;
            trim_run    <= 1'b0;
            quad_run    <= 1'b0;
            retried     <= 1'b0;
            if (recal_count == 2'(RECAL_LIMIT)) begin
              state                <= S_FAIL;
              fail_cause[REPEATED] <= 1'b1;
            end else begin
              recal_count <= recal_count + 2'd1;
              start_band_search();
            end
          end else if (state != S_READY && manual_trim) begin
            // the set registers drive the trims, so the searches stop as after acquisition
            state    <= S_READY;
            ready_q  <= 1'b1;
            trim_run <= 1'b0;
            quad_run <= 1'b0;
          end else if (state == S_TRIM) begin
            // the duty codes move the rising edges, so the quadrature search follows them
            if (trim_done) begin
              state    <= S_QUAD;
              quad_run <= 1'b1;
            end
          end else if (state == S_QUAD) begin
            if (quad_done) begin
              state   <= S_READY;
              ready_q <= 1'b1;
            end
          end else begin
            // a long lock ends a run of recalibrations
            held_cycles <= held_cycles + 16'd1;
            if (held_cycles == 16'hffff) recal_count <= '0;

            // the trims hold under the manual bit, and no search has set their codes once it falls
            if (manual_trim) begin
              trim_run <= 1'b0;
              quad_run <= 1'b0;
            end else if (!trim_run) begin
              state    <= S_TRIM;
              ready_q  <= 1'b0;
              trim_run <= 1'b1;
            end
          end

        S_FAIL: begin
          cal_fail    <= 1'b1;
          slip_enable <= 1'b0;
          trim_run    <= 1'b0;
          quad_run    <= 1'b0;
          locked_q    <= 1'b0;
          ready_q     <= 1'b0;
        end

        default: state <= S_FAIL;
      endcase
    end

  // the set registers keep the trims until ready has fallen with the manual bit
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) trim_set_held <= 1'b0;
    else        trim_set_held <= manual_trim;

  // analog controls, registered
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      bias_en   <= 1'b0;
      cp_en     <= 1'b0;
      force_en  <= 1'b0;
      force_sel <= 2'd0;
    end else begin
      bias_en   <= 1'b1;
      cp_en     <= state == S_ACQUIRE || state == S_TRIM || state == S_QUAD || state == S_READY;
      force_en  <= !(state == S_ACQUIRE || state == S_TRIM || state == S_QUAD || state == S_READY);
      force_sel <= state == S_KVCO_SIDE ? (side_high ? FORCE_HIGH : FORCE_LOW) : FORCE_MID;
    end

  assign band       = band_q;
  assign icp        = icp_q;
  assign locked     = locked_q;
  assign ready      = ready_q;
  assign trim_track = state == S_READY && trim_run;
  assign state_code = state;

endmodule
