module poptile_logic (
  input  logic        ref_clk,
  input  logic        clk_div,
  input  logic        rst_n,
  input  logic [2:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_we,
  output logic [15:0] reg_rdata,
  output logic        locked,
  output logic        busy,
  output logic        cal_fail,
  output logic        lol,
  output logic        pll_en,
  output logic        cp_en,
  output logic        force_mid,
  output logic        clk_en,
  output logic [2:0]  band,
  output logic [6:0]  icp,
  output logic [3:0]  ratio_p,
  output logic [1:0]  ratio_s
);

  // bias start-up, 2 us
  localparam int BIAS_WAIT = 80;

  // the force network settles C1 from a rail to 5 mV of vmid within 1 us (time constant
  // about 0.2 us), so 64 cycles (1.6 us, eight time constants) leave room for a slower corner
  localparam int FORCE_WAIT = 64;

  // after a band change: the ring settles in a few periods, the divider reloads within one
  // reference period and the falling-edge gray sample lags by one and a half
  localparam int BAND_WAIT = 8;

  localparam int ACK_WAIT = 16;
  localparam int LOCK_QUIET = 128;
  localparam int BOOST_QUIET = 64;
  localparam int HOP_MIN_BUSY = 240;
  localparam int TRACK_TIMEOUT = 480;

  // reach of a band around its vmid frequency, in 1/256 of it. The ring bench gives at least
  // 14% each side at slow over the 0.22 V half window. A hop is in-band within 14% less a guard of
  // 1.6% (one count in 64) and the 3.5% that vctrl drifts over temperature, so 9% (23/256).
  // A search fails only beyond 20% (51/256), the widest reach of any corner.
  localparam logic [8:0] HOP_REACH = 9'd23;
  localparam logic [8:0] CAL_REACH = 9'd51;

  localparam logic [20:0] CODE_MIN = 21'(13 * 65536 + 49152);
  localparam logic [20:0] CODE_MAX = 21'(25 * 65536);

  typedef enum logic [3:0] {
    IDLE,
    BIAS,
    LOAD,
    FORCE,
    SETTLE,
    COUNT,
    DECIDE,
    TRACK
  } state_t;

  state_t state;

  logic        rst_ref_n, rst_div_n;

  // registers
  logic [4:0]  int_reg;
  logic [15:0] frac_reg;
  logic [2:0]  band_written;
  logic [6:0]  icp_written;
  logic        enable, band_override, icp_override, dither, auto_relock;
  logic        locked_reg, lol_reg, bad_code;

  // operating point and fallback
  logic [20:0] target;
  logic [20:0] fallback_code;
  logic [2:0]  cal_band;
  logic [7:0]  cal_count;
  logic [20:0] cal_code;
  logic        cal_valid;

  // search
  logic [2:0]  search_step;
  logic [2:0]  band_try, band_sar, band_kept;
  logic [7:0]  count_kept;
  logic [7:0]  count_start, count;
  logic [8:0]  timer;
  logic        searching, restore, fallback_valid;

  // tracking
  logic        in_band, boost;

  // clock-domain crossing
  logic        load_req, load_ack, ack_seen, load_ramp;
  logic [20:0] load_code;
  logic        ref_toggle, watch_arm, watchdog, watchdog_seen, watch_live;
  logic [7:0]  edge_gray, div_edges, quiet;
  logic        detect_restart, slip;

  logic [6:0]  table_code, icp_base;
  logic [8:0]  icp_tripled;

  logic [20:0] written_code;
  logic        written_ok, int_ok;
  logic        write_int, write_frac, write_band, write_icp, write_ctrl;
  logic        want_start, want_stop, want_hop, refuse;
  logic        hop_in_band;
  logic [28:0] vmid_product;
  logic [37:0] reach_high, reach_low, hop_scaled;
  logic [16:0] kept_high, kept_low;
  logic [7:0]  count_error, kept_error;
  logic        kept_reaches;
  logic [8:0]  busy_timer;
  logic        watch_trip, track_timeout, relock;

  reset_sync ref_reset (.clk(ref_clk), .rst_n(rst_n), .rst_sync_n(rst_ref_n));
  reset_sync div_reset (.clk(clk_div), .rst_n(rst_n), .rst_sync_n(rst_div_n));

  sync_bit ack_sync      (.clk(ref_clk), .rst_n(rst_ref_n), .d(load_ack), .q(ack_seen));
  sync_bit watchdog_sync (.clk(ref_clk), .rst_n(rst_ref_n), .d(watchdog), .q(watchdog_seen));

  div_domain divider_side (
    .clk_div   (clk_div),
    .rst_n     (rst_div_n),
    .load_req  (load_req),
    .load_code (load_code),
    .load_ramp (load_ramp),
    .load_ack  (load_ack),
    .dither    (dither),
    .ref_toggle(ref_toggle),
    .watch_arm (watch_arm),
    .watchdog  (watchdog),
    .edge_gray (edge_gray),
    .ratio_p   (ratio_p),
    .ratio_s   (ratio_s)
  );

  lock_detect detector (
    .ref_clk  (ref_clk),
    .rst_n    (rst_ref_n),
    .edge_gray(edge_gray),
    .restart  (detect_restart),
    .div_edges(div_edges),
    .slip     (slip),
    .quiet    (quiet)
  );

  // pump code
  pump_table pump_codes (
    .band    (band),
    .int_code(target[20:16]),
    .frac_top(target[15:14]),
    .code    (table_code)
  );

  assign icp_base = icp_override ? icp_written : table_code;
  assign icp_tripled = 9'(icp_base) * 9'd3;
  assign icp = (boost && icp_tripled > 9'd127) ? 7'd127 : boost ? icp_tripled[6:0] : icp_base;

  assign band = band_override ? band_written : searching ? band_try : cal_band;

  // the watchdog acts while the reference is stopped, so it reaches the status outputs directly
  assign watch_live = watchdog & watch_arm;
  assign locked = locked_reg & ~watch_live;
  assign lol = lol_reg | watch_live;

  // register writes
  assign write_int  = reg_we && reg_addr == 3'd0;
  assign write_frac = reg_we && reg_addr == 3'd1;
  assign write_band = reg_we && reg_addr == 3'd2;
  assign write_icp  = reg_we && reg_addr == 3'd3;
  assign write_ctrl = reg_we && reg_addr == 3'd4;

  assign int_ok = reg_wdata >= 16'd13 && reg_wdata <= 16'd25;
  assign written_code = {int_reg, frac_reg};
  assign written_ok = written_code >= CODE_MIN && written_code <= CODE_MAX;

  assign want_start = write_ctrl && reg_wdata[0] && !enable;
  assign want_stop  = write_ctrl && !reg_wdata[0] && enable;
  assign want_hop   = write_ctrl && reg_wdata[0] && reg_wdata[1] && enable;
  assign refuse = (want_start && !written_ok) || (want_hop && (!written_ok || busy));

  // in-band prediction from the stored count: the band runs at cal_count / 64 x cal_code at vmid
  assign vmid_product = 29'(cal_code) * 29'(cal_count);
  assign reach_high = 38'(vmid_product) * 38'(9'd256 + HOP_REACH);
  assign reach_low = 38'(vmid_product) * 38'(9'd256 - HOP_REACH);
  assign hop_scaled = 38'(written_code) << 14;
  assign hop_in_band = cal_valid && !band_override && hop_scaled <= reach_high && hop_scaled >= reach_low;

  // kept band reaches the target when its count lies within the reach of 64
  assign kept_high = 17'(count_kept) * 17'(9'd256 + CAL_REACH);
  assign kept_low = 17'(count_kept) * 17'(9'd256 - CAL_REACH);

  assign kept_reaches = kept_high >= 17'(64 * 256) && kept_low <= 17'(64 * 256);

  assign count = div_edges - count_start;
  assign count_error = count >= 8'd64 ? count - 8'd64 : 8'd64 - count;
  assign kept_error = count_kept >= 8'd64 ? count_kept - 8'd64 : 8'd64 - count_kept;

  // loss of lock in tracking, and a new search when auto_relock is set
  assign watch_trip = watchdog_seen && watch_arm;
  assign track_timeout = !locked_reg && timer == 9'(TRACK_TIMEOUT);
  assign relock = auto_relock && (watch_trip || (slip && locked_reg && !(in_band && busy)) || track_timeout);

  always_comb begin
    case (reg_addr)
      3'd0: reg_rdata = {11'd0, int_reg};
      3'd1: reg_rdata = frac_reg;
      3'd2: reg_rdata = {13'd0, band_override ? band_written : cal_band};
      3'd3: reg_rdata = {9'd0, icp_base};
      3'd4: reg_rdata = {10'd0, auto_relock, dither, icp_override, band_override, 1'b0, enable};
      3'd5: reg_rdata = {11'd0, bad_code, lol, cal_fail, busy, locked};
      default: reg_rdata = '0;
    endcase
  end

  always_ff @(posedge ref_clk or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      int_reg <= 5'd24;
      frac_reg <= '0;
      band_written <= '0;
      icp_written <= '0;
      enable <= 1'b0;
      band_override <= 1'b0;
      icp_override <= 1'b0;
      dither <= 1'b0;
      auto_relock <= 1'b0;
      locked_reg <= 1'b0;
      lol_reg <= 1'b0;
      cal_fail <= 1'b0;
      bad_code <= 1'b0;
      busy <= 1'b0;
      state <= IDLE;
      pll_en <= 1'b0;
      cp_en <= 1'b0;
      force_mid <= 1'b0;
      clk_en <= 1'b0;
      target <= 21'(24 * 65536);
      fallback_code <= 21'(24 * 65536);
      cal_band <= '0;
      cal_count <= '0;
      cal_code <= '0;
      cal_valid <= 1'b0;
      search_step <= '0;
      band_try <= '0;
      band_sar <= '0;
      band_kept <= '0;
      count_kept <= '0;
      count_start <= '0;
      timer <= '0;
      busy_timer <= '0;
      searching <= 1'b0;
      restore <= 1'b0;
      fallback_valid <= 1'b0;
      in_band <= 1'b0;
      boost <= 1'b0;
      load_req <= 1'b0;
      load_code <= 21'(24 * 65536);
      load_ramp <= 1'b0;
      ref_toggle <= 1'b0;
      watch_arm <= 1'b0;
      detect_restart <= 1'b0;
    end else begin
      ref_toggle <= ~ref_toggle;
      detect_restart <= 1'b0;
      if (timer != 9'h1ff)
        timer <= timer + 9'd1;
      if (busy_timer != 9'h1ff)
        busy_timer <= busy_timer + 9'd1;

      // register block
      if (refuse || (write_int && !int_ok)) begin
        bad_code <= 1'b1;
      end else begin
        if (write_int)
          int_reg <= reg_wdata[4:0];
        if (write_frac)
          frac_reg <= reg_wdata;
        if (write_band)
          band_written <= reg_wdata[2:0];
        if (write_icp)
          icp_written <= reg_wdata[6:0];
        if (write_ctrl) begin
          enable <= reg_wdata[0];
          band_override <= reg_wdata[2];
          icp_override <= reg_wdata[3];
          dither <= reg_wdata[4];
          auto_relock <= reg_wdata[5];
        end
      end

      // sequencer
      if (want_stop) begin
        state <= IDLE;
        pll_en <= 1'b0;
        cp_en <= 1'b0;
        force_mid <= 1'b0;
        clk_en <= 1'b0;
        busy <= 1'b0;
        locked_reg <= 1'b0;
        searching <= 1'b0;
        watch_arm <= 1'b0;
        boost <= 1'b0;
        in_band <= 1'b0;
      end else if (want_start && !refuse) begin
        state <= BIAS;
        pll_en <= 1'b1;
        busy <= 1'b1;
        busy_timer <= '0;
        lol_reg <= 1'b0;
        cal_fail <= 1'b0;
        bad_code <= 1'b0;
        target <= written_code;
        fallback_valid <= 1'b0;
        cal_valid <= 1'b0;
        timer <= '0;
      end else if (want_hop && !refuse) begin
        busy <= 1'b1;
        busy_timer <= '0;
        locked_reg <= 1'b0;
        lol_reg <= 1'b0;
        cal_fail <= 1'b0;
        bad_code <= 1'b0;
        target <= written_code;
        fallback_code <= target;
        fallback_valid <= 1'b1;
        timer <= '0;
        detect_restart <= 1'b1;
        boost <= 1'b0;
        if (hop_in_band) begin
          in_band <= 1'b1;
          load_req <= ~load_req;
          load_code <= written_code;
          load_ramp <= written_code > target;
        end else begin
          state <= LOAD;
          in_band <= 1'b0;
          clk_en <= 1'b0;
          cp_en <= 1'b0;
          force_mid <= 1'b1;
          watch_arm <= 1'b0;
          searching <= 1'b1;
          restore <= 1'b0;
        end
      end else begin
        case (state)
          IDLE: begin
            pll_en <= 1'b0;
            searching <= 1'b0;
          end

          BIAS: if (timer >= 9'(BIAS_WAIT)) begin
            state <= LOAD;
            cp_en <= 1'b0;
            force_mid <= 1'b1;
            clk_en <= 1'b0;
            in_band <= 1'b0;
            searching <= 1'b1;
            restore <= 1'b0;
            timer <= '0;
          end

          // send the ratio to the modulator, then settle C1 at vmid
          LOAD: begin
            if (load_req == ack_seen) begin
              load_req <= ~load_req;
              load_code <= target;
              load_ramp <= 1'b0;
              state <= FORCE;
              timer <= '0;
            end else if (timer >= 9'(ACK_WAIT)) begin
              state <= FORCE;
              timer <= '0;
            end
            search_step <= '0;
            band_sar <= '0;
            band_try <= restore ? cal_band : 3'b100;
          end

          FORCE: if (timer >= 9'(FORCE_WAIT)) begin
            timer <= '0;
            if (restore || band_override)
              state <= DECIDE;
            else
              state <= SETTLE;
          end

          SETTLE: if (timer >= 9'(BAND_WAIT)) begin
            state <= COUNT;
            count_start <= div_edges;
            timer <= '0;
          end

          COUNT: if (timer >= (search_step < 3'd3 ? 9'd31 : 9'd63)) begin
            state <= SETTLE;
            timer <= '0;
            case (search_step)
              3'd0, 3'd1: begin
                // binary step, the slower band is kept while it still reaches the target at vmid
                if (count >= 8'd32) begin
                  band_sar <= band_try;
                  band_try <= band_try | (3'b010 >> search_step);
                end else begin
                  band_try <= band_sar | (3'b010 >> search_step);
                end
                search_step <= search_step + 3'd1;
              end
              3'd2: begin
                if (count < 8'd32)
                  band_try <= band_sar;
                search_step <= 3'd3;
              end
              3'd3: begin
                // then the neighbour on the far side of the target, over 64 cycles each
                band_kept <= band_try;
                count_kept <= count;
                search_step <= 3'd4;
                if (count >= 8'd64 && band_try != 3'd7) begin
                  band_try <= band_try + 3'd1;
                end else if (count < 8'd64 && band_try != 3'd0) begin
                  band_try <= band_try - 3'd1;
                end else begin
                  state <= DECIDE;
                end
              end
              default: begin
                // the nearer is kept, on a tie the one above the target
                if (count_error < kept_error || (count_error == kept_error && count >= 8'd64)) begin
                  band_kept <= band_try;
                  count_kept <= count;
                end
                state <= DECIDE;
              end
            endcase
          end

          DECIDE: begin
            timer <= '0;
            if (restore || band_override) begin
              state <= TRACK;
              searching <= 1'b0;
              force_mid <= 1'b0;
              cp_en <= 1'b1;
              detect_restart <= 1'b1;
            end else if (kept_reaches) begin
              state <= TRACK;
              cal_band <= band_kept;
              cal_count <= count_kept;
              cal_code <= target;
              cal_valid <= 1'b1;
              searching <= 1'b0;
              force_mid <= 1'b0;
              cp_en <= 1'b1;
              detect_restart <= 1'b1;
            end else if (fallback_valid) begin
              // no band reaches the target: back to the previous ratio in its own band
              state <= LOAD;
              cal_fail <= 1'b1;
              restore <= 1'b1;
              target <= fallback_code;
              int_reg <= fallback_code[20:16];
              frac_reg <= fallback_code[15:0];
            end else begin
              state <= IDLE;
              cal_fail <= 1'b1;
              enable <= 1'b0;
              busy <= 1'b0;
              pll_en <= 1'b0;
              force_mid <= 1'b0;
              searching <= 1'b0;
            end
          end

          TRACK: begin
            if (relock) begin
              state <= LOAD;
              busy <= 1'b1;
              busy_timer <= '0;
              fallback_code <= target;
              fallback_valid <= cal_valid;
              clk_en <= 1'b0;
              cp_en <= 1'b0;
              force_mid <= 1'b1;
              searching <= 1'b1;
              restore <= 1'b0;
              in_band <= 1'b0;
              boost <= 1'b0;
              watch_arm <= 1'b0;
              timer <= '0;
            end

            if (watch_trip) begin
              locked_reg <= 1'b0;
              lol_reg <= 1'b1;
              watch_arm <= 1'b0;
              detect_restart <= 1'b1;
            end else if (slip && in_band && busy) begin
              boost <= 1'b1;
            end else if (slip && locked_reg) begin
              locked_reg <= 1'b0;
              lol_reg <= 1'b1;
            end else if (track_timeout) begin
              lol_reg <= 1'b1;
            end else if (!locked_reg && !detect_restart && quiet >= 8'(LOCK_QUIET)) begin
              locked_reg <= 1'b1;
              clk_en <= 1'b1;
            end

            if (!watch_arm && !watchdog_seen && !relock)
              watch_arm <= 1'b1;

            if (busy && locked_reg && busy_timer >= 9'(HOP_MIN_BUSY)) begin
              busy <= 1'b0;
              in_band <= 1'b0;
              boost <= 1'b0;
            end

            if (boost && quiet >= 8'(BOOST_QUIET))
              boost <= 1'b0;
          end

          default: state <= IDLE;
        endcase
      end
    end
  end

endmodule
