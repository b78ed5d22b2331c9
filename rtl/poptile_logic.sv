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

  // sequencer times in reference cycles
  localparam int BIAS_WAIT = 80;
  localparam int ACK_WAIT = 16;
  localparam int LOCK_QUIET = 128;
  localparam int BOOST_QUIET = 64;
  localparam int HOP_MIN_BUSY = 240;
  localparam int TRACK_TIMEOUT = 480;

  // the force network takes C1 from a rail to 5 mV of vmid in 4.8 time constants, 0.87 us at
  // the slow corner's 0.18 us, so 48 cycles (1.2 us) leave a third in hand
  localparam int FORCE_WAIT = 48;

  // after a band change the divider period in flight ends within one reference cycle and the
  // falling-edge gray sample lags by one and a half
  localparam int BAND_WAIT = 4;

  // reach of a band around its vmid frequency in 1/256 of that frequency. The ring bench gives
  // at least 14% either side at slow over the 0.22 V half window. A hop is taken in-band within
  // 14% less a guard of 1.6% (one count in 64) and 3.5% (vctrl drift over temperature), which
  // is 9% (23/256). A search fails only beyond 20% (51/256), the widest reach of any corner.
  localparam int HOP_REACH = 23;
  localparam int CAL_REACH = 51;
  localparam logic [7:0] COUNT_LOW = 8'((64 * 256 + 256 + CAL_REACH - 1) / (256 + CAL_REACH));
  localparam logic [7:0] COUNT_HIGH = 8'((64 * 256) / (256 - CAL_REACH));

  localparam logic [20:0] CODE_MIN = 21'(13 * 65536 + 49152);
  localparam logic [20:0] CODE_MAX = 21'(25 * 65536);
  localparam logic [20:0] CODE_RESET = 21'(24 * 65536);

  typedef enum logic [2:0] {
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

  // register block
  logic [4:0]  int_reg;
  logic [15:0] frac_reg;
  logic [2:0]  band_written;
  logic [6:0]  icp_written;
  logic        enable, band_override, icp_override, dither, auto_relock;
  logic        locked_reg, lol_reg, bad_code;
  logic        write_int, write_frac, write_band, write_icp, write_ctrl;
  logic        int_ok, code_ok, refuse;
  logic        want_start, want_stop, want_hop, accept_start, accept_hop;
  logic [20:0] written_code;

  // operating point, search result and fallback
  logic [20:0] target, fallback_code;
  logic        fallback_valid;
  logic [2:0]  cal_band;
  logic [22:0] vmid_code;
  logic        cal_valid;
  logic [22:0] vmid_margin, hop_low, hop_high;
  logic        hop_in_band;

  // band search
  logic        searching, restore;
  logic [2:0]  search_step;
  logic [2:0]  band_try, band_sar, band_kept;
  logic [7:0]  count_start, count, count_kept;
  logic [7:0]  count_error, kept_error;
  logic        kept_reaches, give_up, fall_back;
  logic [28:0] vmid_product;

  // tracking
  logic [8:0]  timer, busy_timer;
  logic        in_band, boost;
  logic        watch_trip, track_timeout, slip_lost, relock, lock_gained;

  // clock-domain crossing
  logic        load_req, load_ack, ack_seen;
  logic [20:0] load_code;
  logic [15:0] load_step, ramp_step;
  logic [31:0] ramp_product;
  logic        ref_toggle, watch_arm, watchdog, watchdog_seen, watch_live;
  logic [7:0]  edge_gray, div_edges, quiet;
  logic        detect_restart, slip;

  // pump code
  logic [6:0]  table_code, icp_base;
  logic [8:0]  icp_tripled;

  reset_sync ref_reset (.clk(ref_clk), .rst_n(rst_n), .rst_sync_n(rst_ref_n));
  reset_sync div_reset (.clk(clk_div), .rst_n(rst_n), .rst_sync_n(rst_div_n));

  sync_bit ack_sync      (.clk(ref_clk), .rst_n(rst_ref_n), .d(load_ack), .q(ack_seen));
  sync_bit watchdog_sync (.clk(ref_clk), .rst_n(rst_ref_n), .d(watchdog), .q(watchdog_seen));

  div_domain divider_side (
    .clk_div   (clk_div),
    .rst_n     (rst_div_n),
    .load_req  (load_req),
    .load_code (load_code),
    .load_step (load_step),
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

  pump_table pump_codes (
    .band    (band),
    .int_code(target[20:16]),
    .frac_top(target[15:14]),
    .code    (table_code)
  );

  // analog controls
  assign band = band_override ? band_written : searching ? band_try : cal_band;

  assign icp_base = icp_override ? icp_written : table_code;
  assign icp_tripled = 9'(icp_base) * 9'd3;
  assign icp = !boost ? icp_base : icp_tripled > 9'd127 ? 7'd127 : icp_tripled[6:0];

  // the watchdog must act while the reference is stopped, so it reaches the status outputs
  // without passing a ref_clk flop
  assign watch_live = watchdog & watch_arm;
  assign locked = locked_reg & ~watch_live;
  assign lol = lol_reg | watch_live;

  // writes and their checks
  assign write_int  = reg_we && reg_addr == 3'd0;
  assign write_frac = reg_we && reg_addr == 3'd1;
  assign write_band = reg_we && reg_addr == 3'd2;
  assign write_icp  = reg_we && reg_addr == 3'd3;
  assign write_ctrl = reg_we && reg_addr == 3'd4;

  assign int_ok = reg_wdata >= 16'd13 && reg_wdata <= 16'd25;
  assign written_code = {int_reg, frac_reg};
  assign code_ok = written_code >= CODE_MIN && written_code <= CODE_MAX;

  assign want_start = write_ctrl && reg_wdata[0] && !enable;
  assign want_stop  = write_ctrl && !reg_wdata[0] && enable;
  assign want_hop   = write_ctrl && reg_wdata[0] && reg_wdata[1] && enable;
  assign refuse = (write_int && !int_ok) || (want_start && !code_ok) || (want_hop && (!code_ok || busy));
  assign accept_start = want_start && !refuse;
  assign accept_hop = want_hop && !refuse;

  // in-band prediction: at vmid the band runs at vmid_code = count / 64 x the searched ratio
  assign vmid_product = 29'(target) * 29'(count_kept);
  assign vmid_margin = 23'((32'(vmid_code) * HOP_REACH) >> 8);
  assign hop_low = vmid_code - vmid_margin;
  assign hop_high = vmid_code + vmid_margin;
  assign hop_in_band = cal_valid && !band_override &&
                       23'(written_code) >= hop_low && 23'(written_code) <= hop_high;

  // an upward hop ramps in 40 equal steps, each (new - old) x 1638 / 65536
  assign ramp_product = 32'(written_code - target) * 32'd1638;
  assign ramp_step = 16'(ramp_product >> 16);

  // search arithmetic
  assign count = div_edges - count_start;
  assign count_error = count >= 8'd64 ? count - 8'd64 : 8'd64 - count;
  assign kept_error = count_kept >= 8'd64 ? count_kept - 8'd64 : 8'd64 - count_kept;
  assign kept_reaches = count_kept >= COUNT_LOW && count_kept <= COUNT_HIGH;
  assign fall_back = state == DECIDE && !restore && !band_override && !kept_reaches && fallback_valid;
  assign give_up = state == DECIDE && !restore && !band_override && !kept_reaches && !fallback_valid;

  // tracking events
  assign watch_trip = watchdog_seen && watch_arm;
  assign track_timeout = !locked_reg && timer == 9'(TRACK_TIMEOUT);
  assign slip_lost = slip && locked_reg && !(in_band && busy);
  assign lock_gained = !locked_reg && !detect_restart && quiet >= 8'(LOCK_QUIET);
  assign relock = state == TRACK && auto_relock && (watch_trip || slip_lost || track_timeout);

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

  // register block and status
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
      bad_code <= 1'b0;
      cal_fail <= 1'b0;
      lol_reg <= 1'b0;
    end else begin
      if (refuse) begin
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

      if (accept_start || accept_hop) begin
        bad_code <= 1'b0;
        cal_fail <= 1'b0;
        lol_reg <= 1'b0;
      end else begin
        if (fall_back || give_up)
          cal_fail <= 1'b1;
        if (state == TRACK && (watch_trip || slip_lost || track_timeout))
          lol_reg <= 1'b1;
      end

      // a failed search restores the previous ratio, one that never ran stops the loop
      if (fall_back) begin
        int_reg <= fallback_code[20:16];
        frac_reg <= fallback_code[15:0];
      end
      if (give_up)
        enable <= 1'b0;
    end
  end

  // in lock the divider edges land on the rising reference edge, so the watchdog's toggle
  // moves on the falling one
  always_ff @(negedge ref_clk or negedge rst_ref_n) begin
    if (!rst_ref_n)
      ref_toggle <= 1'b0;
    else
      ref_toggle <= ~ref_toggle;
  end

  // sequencer, band search and hop control
  always_ff @(posedge ref_clk or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      state <= IDLE;
      pll_en <= 1'b0;
      cp_en <= 1'b0;
      force_mid <= 1'b0;
      clk_en <= 1'b0;
      busy <= 1'b0;
      locked_reg <= 1'b0;
      target <= CODE_RESET;
      fallback_code <= CODE_RESET;
      fallback_valid <= 1'b0;
      cal_band <= '0;
      vmid_code <= '0;
      cal_valid <= 1'b0;
      searching <= 1'b0;
      restore <= 1'b0;
      search_step <= '0;
      band_try <= '0;
      band_sar <= '0;
      band_kept <= '0;
      count_start <= '0;
      count_kept <= '0;
      timer <= '0;
      busy_timer <= '0;
      in_band <= 1'b0;
      boost <= 1'b0;
      load_req <= 1'b0;
      load_code <= CODE_RESET;
      load_step <= '0;
      watch_arm <= 1'b0;
      detect_restart <= 1'b0;
    end else begin
      detect_restart <= 1'b0;
      if (timer != '1)
        timer <= timer + 9'd1;
      if (busy_timer != '1)
        busy_timer <= busy_timer + 9'd1;

      if (want_stop) begin
        state <= IDLE;
        pll_en <= 1'b0;
        cp_en <= 1'b0;
        force_mid <= 1'b0;
        clk_en <= 1'b0;
        busy <= 1'b0;
        locked_reg <= 1'b0;
        searching <= 1'b0;
        in_band <= 1'b0;
        boost <= 1'b0;
        watch_arm <= 1'b0;

      end else if (accept_start) begin
        state <= BIAS;
        pll_en <= 1'b1;
        busy <= 1'b1;
        busy_timer <= '0;
        timer <= '0;
        target <= written_code;
        fallback_valid <= 1'b0;
        cal_valid <= 1'b0;

      end else if (accept_hop) begin
        // the running ratio and band stay as the fallback
        busy <= 1'b1;
        busy_timer <= '0;
        timer <= '0;
        locked_reg <= 1'b0;
        detect_restart <= 1'b1;
        boost <= 1'b0;
        target <= written_code;
        fallback_code <= target;
        fallback_valid <= 1'b1;
        if (hop_in_band) begin
          in_band <= 1'b1;
          load_req <= ~load_req;
          load_code <= written_code;
          load_step <= written_code > target ? ramp_step : '0;
        end else begin
          state <= LOAD;
          in_band <= 1'b0;
          clk_en <= 1'b0;
          cp_en <= 1'b0;
          force_mid <= 1'b1;
          searching <= 1'b1;
          restore <= 1'b0;
          band_try <= 3'b100;
          watch_arm <= 1'b0;
        end

      end else begin
        case (state)
          IDLE: begin
            pll_en <= 1'b0;
            searching <= 1'b0;
          end

          BIAS: if (timer >= 9'(BIAS_WAIT)) begin
            state <= LOAD;
            timer <= '0;
            force_mid <= 1'b1;
            searching <= 1'b1;
            restore <= 1'b0;
            band_try <= 3'b100;
          end

          // ratio to the modulator, then C1 and vctrl settle at vmid
          LOAD: begin
            if (load_req == ack_seen) begin
              load_req <= ~load_req;
              load_code <= target;
              load_step <= '0;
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
            if (restore || band_override)
              state <= DECIDE;
            else
              state <= SETTLE;
            timer <= '0;
          end

          SETTLE: if (timer >= 9'(BAND_WAIT)) begin
            state <= COUNT;
            timer <= '0;
            count_start <= div_edges;
          end

          COUNT: if (timer >= (search_step < 3'd3 ? 9'd31 : 9'd63)) begin
            state <= SETTLE;
            timer <= '0;
            case (search_step)
              // binary steps, a slower band is kept while it still reaches the target at vmid
              3'd0, 3'd1: begin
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

              // the chosen band over 64 cycles, then its neighbour on the far side of the target
              3'd3: begin
                band_kept <= band_try;
                count_kept <= count;
                search_step <= 3'd4;
                if (count >= 8'd64 && band_try != 3'd7)
                  band_try <= band_try + 3'd1;
                else if (count < 8'd64 && band_try != 3'd0)
                  band_try <= band_try - 3'd1;
                else
                  state <= DECIDE;
              end

              // the nearer is kept, on a tie the faster, because vctrl rises as the die cools
              default: begin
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
            if (restore || band_override || kept_reaches) begin
              // the 240-cycle minimum of busy counts from the release, since the loop starts
              // settling only here
              state <= TRACK;
              busy_timer <= '0;
              searching <= 1'b0;
              force_mid <= 1'b0;
              cp_en <= 1'b1;
              detect_restart <= 1'b1;
              if (!restore && !band_override) begin
                cal_band <= band_kept;
                vmid_code <= 23'(vmid_product >> 6);
                cal_valid <= 1'b1;
              end
            end else if (fallback_valid) begin
              state <= LOAD;
              restore <= 1'b1;
              target <= fallback_code;
            end else begin
              state <= IDLE;
              busy <= 1'b0;
              pll_en <= 1'b0;
              force_mid <= 1'b0;
              searching <= 1'b0;
            end
          end

          TRACK: begin
            if (relock) begin
              // search again from vmid with the output gated, keeping a hop's fallback
              state <= LOAD;
              timer <= '0;
              busy <= 1'b1;
              if (!busy) begin
                busy_timer <= '0;
                fallback_code <= target;
                fallback_valid <= cal_valid;
              end
              locked_reg <= 1'b0;
              clk_en <= 1'b0;
              cp_en <= 1'b0;
              force_mid <= 1'b1;
              searching <= 1'b1;
              restore <= 1'b0;
              band_try <= 3'b100;
              in_band <= 1'b0;
              boost <= 1'b0;
              watch_arm <= 1'b0;
            end else begin
              if (watch_trip) begin
                locked_reg <= 1'b0;
                watch_arm <= 1'b0;
                detect_restart <= 1'b1;
              end else if (slip && in_band && busy) begin
                locked_reg <= 1'b0;
                boost <= 1'b1;
              end else if (slip_lost) begin
                locked_reg <= 1'b0;
              end else if (lock_gained) begin
                locked_reg <= 1'b1;
                clk_en <= 1'b1;
              end

              // rearmed once the divider side has cleared its trip
              if (!watch_arm && !watchdog_seen)
                watch_arm <= 1'b1;

              if (busy && locked_reg && busy_timer >= 9'(HOP_MIN_BUSY)) begin
                busy <= 1'b0;
                in_band <= 1'b0;
                boost <= 1'b0;
              end else if (boost && quiet >= 8'(BOOST_QUIET)) begin
                boost <= 1'b0;
              end
            end
          end

          default: state <= IDLE;
        endcase
      end
    end
  end

endmodule
