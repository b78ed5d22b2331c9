module poptile_logic (
  input  logic        ref_clk,
  input  logic        clk_div,
  input  logic        rst_n,
  input  logic [2:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_we,
  input  logic        vctrl_high,
  input  logic        vctrl_low,
  output logic [15:0] reg_rdata,
  output logic        locked,
  output logic        busy,
  output logic        cal_fail,
  output logic        lol,
  output logic        pll_en,
  output logic        div_en,
  output logic        cp_en,
  output logic        force_mid,
  output logic        force_low,
  output logic        force_high,
  output logic        clk_en,
  output logic [2:0]  band,
  output logic [6:0]  icp,
  output logic [3:0]  ratio_p,
  output logic [1:0]  ratio_s
);

  // sequencer times in reference cycles
  // ivtoi and icpref stay within 0.1% of their final values from 8.4 us after pll_en at the slow
  // corner (bias bench), so the calibration waits 10.5 us, a quarter more
  localparam int BIAS_WAIT = 420;
  localparam int ACK_WAIT = 16;
  localparam int LOCK_QUIET = 128;
  localparam int BOOST_QUIET = 64;

  // an in-band hop starts with the pump tripled for at least 1 us, so that C1 follows the
  // upward ramp across a whole band; held longer it gives the gain back
  localparam int HOP_BOOST = 40;
  localparam int HOP_MIN_BUSY = 240;
  localparam int TRACK_TIMEOUT = 480;

  // the force network takes C1 from a rail to 5 mV of vmid in 4.8 time constants, 0.87 us at
  // the slow corner's 0.18 us, so 48 cycles (1.2 us) leave a third in hand. Between the two
  // calibration levels the step is a third of the supply and the source a third stiffer.
  localparam int FORCE_WAIT = 48;
  localparam int LEVEL_WAIT = 32;

  // with the divider held, a band change needs only the ring's own settling, so the window
  // opens on the next edge
  localparam int BAND_WAIT = 0;

  // the gray sample of the last edge in a window reaches div_edges two cycles after the hold
  localparam int READ_WAIT = 2;

  // reach counts at ratio 12 over 128 cycles, one count per 3.75 MHz; a count c stands for
  // code c x 6144 (65536 x 12 / 128)
  localparam int REACH_CYCLES = 128;
  localparam logic [20:0] CAL_CODE = 21'(12 * 65536);
  localparam int REACH_UNIT = 6144;

  // a loop outside the window for this many cycles is pinned
  localparam int PIN_CYCLES = 8;

  // relock searches after a lost lock before the fallback
  localparam logic [1:0] MAX_ATTEMPTS = 2'd2;

  localparam logic [20:0] CODE_MIN = 21'(13 * 65536 + 49152);
  localparam logic [20:0] CODE_MAX = 21'(25 * 65536);
  localparam logic [20:0] CODE_RESET = 21'(24 * 65536);

  typedef enum logic [3:0] {
    IDLE,
    BIAS,
    LOAD,
    FORCE,
    HOLD,
    COUNT,
    READ,
    DECIDE,
    PRESET,
    TRACK
  } state_t;

  state_t state;

  logic        rst_ref_n, rst_div_n;

  // register block
  logic [4:0]  int_reg;
  logic [15:0] frac_reg;
  logic [2:0]  band_written;
  logic [6:0]  icp_written;
  logic [3:0]  reach_select;
  logic        enable, band_override, icp_override, dither, auto_relock;
  logic        locked_reg, lol_reg, bad_code;
  logic        write_int, write_frac, write_band, write_icp, write_ctrl, write_select;
  logic        int_ok, code_ok, moves_band, moves_pump, refuse;
  logic        want_start, want_stop, want_hop, accept_start, accept_hop, hop_unreachable;
  logic [20:0] written_code;

  // operating point, stored reaches and fallback
  logic [20:0] target, fallback_code;
  logic [2:0]  fallback_band;
  logic        fallback_valid;
  logic [2:0]  cal_band;
  logic        cal_valid;
  logic [9:0]  reach_count [16];
  logic [7:0]  holds_target, holds_written;
  logic        hop_in_band, any_holds_written;

  // counts: calibration and band search
  logic        calibrating, searching, restore;
  logic [3:0]  cal_step;
  logic [2:0]  search_step;
  logic [2:0]  band_try, band_sar, band_kept;
  logic [5:0]  hold_wait;
  logic [9:0]  count_start, count, count_kept;
  logic [9:0]  count_error, kept_error;
  logic [8:0]  window_last;
  logic        band_found;
  logic [2:0]  band_chosen, band_next;
  logic [24:0] reach_low, reach_high, target_four;
  logic        preset_low, preset_high;

  // tracking
  logic [8:0]  timer, busy_timer;
  logic        in_band, boost;
  logic [1:0]  attempts;
  logic        high_seen, low_seen, outside;
  logic [3:0]  outside_cycles;
  logic        pinned;
  logic        watch_trip, track_timeout, slip_lost, pin_lost, lost, relock, lock_gained;
  logic        time_out_search, relock_spent, decide_fail, fall_back, give_up;

  // clock-domain crossing
  logic        load_req, load_ack, ack_seen;
  logic [20:0] load_code;
  logic [15:0] load_step, ramp_step;
  logic        load_clear, dither_run;
  logic [31:0] ramp_product;
  logic        ref_toggle, watch_arm, watchdog, watchdog_seen, watch_live;
  logic [9:0]  edge_gray, div_edges;
  logic [7:0]  quiet;
  logic        detect_restart, slip;

  // pump code
  logic [6:0]  table_code, icp_base;
  logic [8:0]  icp_tripled;

  reset_sync ref_reset (.clk(ref_clk), .rst_n(rst_n), .rst_sync_n(rst_ref_n));
  reset_sync div_reset (.clk(clk_div), .rst_n(rst_n), .rst_sync_n(rst_div_n));

  sync_bit ack_sync      (.clk(ref_clk), .rst_n(rst_ref_n), .d(load_ack),   .q(ack_seen));
  sync_bit watchdog_sync (.clk(ref_clk), .rst_n(rst_ref_n), .d(watchdog),   .q(watchdog_seen));
  sync_bit high_sync     (.clk(ref_clk), .rst_n(rst_ref_n), .d(vctrl_high), .q(high_seen));
  sync_bit low_sync      (.clk(ref_clk), .rst_n(rst_ref_n), .d(vctrl_low),  .q(low_seen));

  div_domain divider_side (
    .clk_div   (clk_div),
    .rst_n     (rst_div_n),
    .hold      (~div_en),
    .load_req  (load_req),
    .load_code (load_code),
    .load_step (load_step),
    .load_ack  (load_ack),
    .load_clear(load_clear),
    .dither    (dither_run),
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
  assign band = calibrating ? band_try : band_override ? band_written : searching ? band_try : cal_band;

  assign icp_base = icp_override ? icp_written : table_code;
  assign icp_tripled = 9'(icp_base) * 9'd3;
  assign icp = !boost ? icp_base : icp_tripled > 9'd127 ? 7'd127 : icp_tripled[6:0];

  // the watchdog must act while the reference is stopped, so it reaches the status outputs
  // without passing a ref_clk flop
  assign watch_live = watchdog & watch_arm;
  assign locked = locked_reg & ~watch_live;
  assign lol = lol_reg | watch_live;

  // writes and their checks
  assign write_int    = reg_we && reg_addr == 3'd0;
  assign write_frac   = reg_we && reg_addr == 3'd1;
  assign write_band   = reg_we && reg_addr == 3'd2;
  assign write_icp    = reg_we && reg_addr == 3'd3;
  assign write_ctrl   = reg_we && reg_addr == 3'd4;
  assign write_select = reg_we && reg_addr == 3'd6;

  assign int_ok = reg_wdata >= 16'd13 && reg_wdata <= 16'd25;
  assign written_code = {int_reg, frac_reg};
  assign code_ok = written_code >= CODE_MIN && written_code <= CODE_MAX;

  assign want_start = write_ctrl && reg_wdata[0] && !enable;
  assign want_stop  = write_ctrl && !reg_wdata[0] && enable;
  assign want_hop   = write_ctrl && reg_wdata[0] && reg_wdata[1] && enable;

  // while enabled the running band and pump code change only through a hop
  assign moves_band = enable && ((write_band && band_override) ||
                                 (write_ctrl && reg_wdata[0] && reg_wdata[2] != band_override));
  assign moves_pump = enable && ((write_icp && icp_override) ||
                                 (write_ctrl && reg_wdata[0] && reg_wdata[3] != icp_override));
  assign refuse = (write_int && !int_ok) || (want_start && !code_ok) || (want_hop && (!code_ok || busy)) ||
                  moves_band || moves_pump;
  assign accept_start = want_start && !refuse;
  assign accept_hop = want_hop && !refuse;

  // stored reach: a band holds a code when it lies between the low count rounded up and the
  // high count rounded down, so rounding never widens a band
  always_comb begin
    for (int b = 0; b < 8; b++) begin
      holds_target[b] = 23'(target) >= 23'(reach_count[2 * b]) * 23'(REACH_UNIT) + 23'(REACH_UNIT) &&
                        23'(target) <= 23'(reach_count[2 * b + 1]) * 23'(REACH_UNIT);
      holds_written[b] = 23'(written_code) >= 23'(reach_count[2 * b]) * 23'(REACH_UNIT) + 23'(REACH_UNIT) &&
                         23'(written_code) <= 23'(reach_count[2 * b + 1]) * 23'(REACH_UNIT);
    end
  end

  assign any_holds_written = |holds_written;
  assign hop_in_band = cal_valid && !band_override && holds_written[cal_band];
  assign hop_unreachable = accept_hop && cal_valid && !band_override && !any_holds_written;

  // the searched band if its reach holds the target, else the nearest band whose reach does
  always_comb begin
    band_found = 1'b0;
    band_chosen = band_kept;
    if (holds_target[band_kept]) begin
      band_found = 1'b1;
    end else begin
      for (int distance = 1; distance < 8; distance++) begin
        if (!band_found && int'(band_kept) - distance >= 0 && holds_target[int'(band_kept) - distance]) begin
          band_found = 1'b1;
          band_chosen = 3'(int'(band_kept) - distance);
        end
        if (!band_found && int'(band_kept) + distance <= 7 && holds_target[int'(band_kept) + distance]) begin
          band_found = 1'b1;
          band_chosen = 3'(int'(band_kept) + distance);
        end
      end
    end
  end

  // The loop is released from the calibration level nearest the target in the band's stored
  // reach, vmid in its middle half, so that it starts within about a sixth of the band. A band
  // whose vmid frequency lies above a divider that drops edges then still pulls in from below.
  assign band_next = restore ? cal_band : band_override ? band_written : band_chosen;
  assign reach_low = 25'(reach_count[{band_next, 1'b0}]) * 25'(REACH_UNIT);
  assign reach_high = 25'(reach_count[{band_next, 1'b1}]) * 25'(REACH_UNIT);
  assign target_four = 25'(target) << 2;
  assign preset_low = target_four < 25'(3) * reach_low + reach_high;
  assign preset_high = target_four > reach_low + 25'(3) * reach_high;

  // an upward hop ramps in 40 equal steps, each (new - old) x 1638 / 65536
  assign ramp_product = 32'(written_code - target) * 32'd1638;
  assign ramp_step = 16'(ramp_product >> 16);

  // count arithmetic
  assign count = div_edges - count_start;
  assign count_error = count >= 10'd64 ? count - 10'd64 : 10'd64 - count;
  assign kept_error = count_kept >= 10'd64 ? count_kept - 10'd64 : 10'd64 - count_kept;
  assign window_last = calibrating ? 9'(REACH_CYCLES - 1) : search_step < 3'd3 ? 9'd31 : 9'd63;

  // vctrl window: a loop outside it is never reported locked
  assign outside = high_seen | low_seen;
  assign pinned = outside_cycles >= 4'(PIN_CYCLES);

  // tracking events
  assign watch_trip = watchdog_seen && watch_arm;
  assign track_timeout = busy && !locked_reg && timer == 9'(TRACK_TIMEOUT);
  assign slip_lost = slip && locked_reg && !(in_band && busy);
  assign pin_lost = pinned && locked_reg;
  assign lost = watch_trip || slip_lost || pin_lost;
  assign lock_gained = !locked_reg && !detect_restart && quiet >= 8'(LOCK_QUIET) && !outside && outside_cycles == 4'd0;
  assign relock = state == TRACK && auto_relock && lost && attempts != MAX_ATTEMPTS;

  // A busy time-out restores the fallback whatever auto_relock says, and so do relock searches
  // once spent. A start that never locked searches again until its attempts are spent, then stops.
  assign time_out_search = state == TRACK && track_timeout && !fallback_valid && attempts != MAX_ATTEMPTS;
  assign relock_spent = state == TRACK && ((auto_relock && lost) || track_timeout) && attempts == MAX_ATTEMPTS;
  assign decide_fail = state == DECIDE && !restore && !band_override && !band_found;
  assign fall_back = fallback_valid && (decide_fail || (state == TRACK && track_timeout) || relock_spent);
  assign give_up = !fallback_valid && (decide_fail || relock_spent);

  always_comb begin
    case (reg_addr)
      3'd0: reg_rdata = {11'd0, int_reg};
      3'd1: reg_rdata = frac_reg;
      3'd2: reg_rdata = {13'd0, band_override ? band_written : cal_band};
      3'd3: reg_rdata = {9'd0, icp_base};
      3'd4: reg_rdata = {10'd0, auto_relock, dither, icp_override, band_override, 1'b0, enable};
      3'd5: reg_rdata = {11'd0, bad_code, lol, cal_fail, busy, locked};
      3'd6: reg_rdata = {12'd0, reach_select};
      default: reg_rdata = {6'd0, reach_count[reach_select]};
    endcase
  end

  // register block and status
  always_ff @(posedge ref_clk or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      int_reg <= 5'd24;
      frac_reg <= '0;
      band_written <= '0;
      icp_written <= '0;
      reach_select <= '0;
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
        if (write_select)
          reach_select <= reg_wdata[3:0];
        if (write_ctrl) begin
          enable <= reg_wdata[0];
          band_override <= reg_wdata[2];
          icp_override <= reg_wdata[3];
          dither <= reg_wdata[4];
          auto_relock <= reg_wdata[5];
        end
      end

      if (accept_start || (accept_hop && !hop_unreachable)) begin
        bad_code <= 1'b0;
        cal_fail <= 1'b0;
        lol_reg <= 1'b0;
      end else begin
        if (fall_back || give_up)
          cal_fail <= 1'b1;
        if (state == TRACK && (lost || track_timeout))
          lol_reg <= 1'b1;
      end

      // a target that no stored reach holds leaves the loop where it runs
      if (hop_unreachable) begin
        bad_code <= 1'b0;
        lol_reg <= 1'b0;
        cal_fail <= 1'b1;
        int_reg <= target[20:16];
        frac_reg <= target[15:0];
      end

      // a fallback restores the previous ratio, a start that never locked stops the loop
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

  // vctrl outside the window, in consecutive cycles
  always_ff @(posedge ref_clk or negedge rst_ref_n) begin
    if (!rst_ref_n)
      outside_cycles <= '0;
    else if (!outside || !cp_en)
      outside_cycles <= '0;
    else if (outside_cycles != '1)
      outside_cycles <= outside_cycles + 4'd1;
  end

  // The modulator dithers only once the calibration is over: the reach counts are taken at exactly
  // ratio 12, and a dithered second stage would carry within a count at the fastest band.
  always_ff @(posedge ref_clk or negedge rst_ref_n) begin
    if (!rst_ref_n)
      dither_run <= 1'b0;
    else
      dither_run <= dither && !calibrating && state != BIAS && state != IDLE;
  end

  // stored reaches, counted once at start-up
  always_ff @(posedge ref_clk or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      for (int i = 0; i < 16; i++)
        reach_count[i] <= '0;
    end else if (state == READ && calibrating && timer >= 9'(READ_WAIT)) begin
      reach_count[{band_try, cal_step[0] ^ band_try[0]}] <= count;
    end
  end

  // sequencer, calibration, band search and hop control
  always_ff @(posedge ref_clk or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      state <= IDLE;
      pll_en <= 1'b0;
      div_en <= 1'b0;
      cp_en <= 1'b0;
      force_mid <= 1'b0;
      force_low <= 1'b0;
      force_high <= 1'b0;
      clk_en <= 1'b0;
      busy <= 1'b0;
      locked_reg <= 1'b0;
      target <= CODE_RESET;
      fallback_code <= CODE_RESET;
      fallback_band <= '0;
      fallback_valid <= 1'b0;
      cal_band <= '0;
      cal_valid <= 1'b0;
      calibrating <= 1'b0;
      searching <= 1'b0;
      restore <= 1'b0;
      cal_step <= '0;
      search_step <= '0;
      band_try <= '0;
      band_sar <= '0;
      band_kept <= '0;
      hold_wait <= '0;
      count_start <= '0;
      count_kept <= '0;
      timer <= '0;
      busy_timer <= '0;
      in_band <= 1'b0;
      boost <= 1'b0;
      attempts <= '0;
      load_req <= 1'b0;
      load_code <= CODE_RESET;
      load_step <= '0;
      load_clear <= 1'b0;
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
        div_en <= 1'b0;
        cp_en <= 1'b0;
        force_mid <= 1'b0;
        force_low <= 1'b0;
        force_high <= 1'b0;
        clk_en <= 1'b0;
        busy <= 1'b0;
        locked_reg <= 1'b0;
        calibrating <= 1'b0;
        searching <= 1'b0;
        in_band <= 1'b0;
        boost <= 1'b0;
        watch_arm <= 1'b0;

      end else if (accept_start) begin
        state <= BIAS;
        pll_en <= 1'b1;
        div_en <= 1'b1;
        busy <= 1'b1;
        busy_timer <= '0;
        timer <= '0;
        target <= written_code;
        fallback_valid <= 1'b0;
        cal_valid <= 1'b0;
        attempts <= '0;

      end else if (accept_hop && !hop_unreachable) begin
        // the running ratio and band stay as the fallback
        busy <= 1'b1;
        busy_timer <= '0;
        timer <= '0;
        locked_reg <= 1'b0;
        detect_restart <= 1'b1;
        boost <= 1'b0;
        attempts <= '0;
        target <= written_code;
        fallback_code <= target;
        fallback_band <= cal_band;
        fallback_valid <= 1'b1;
        if (hop_in_band) begin
          in_band <= 1'b1;
          boost <= 1'b1;
          load_req <= ~load_req;
          load_code <= written_code;
          load_step <= written_code > target ? ramp_step : '0;
          load_clear <= 1'b0;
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
            div_en <= 1'b0;
            calibrating <= 1'b0;
            searching <= 1'b0;
          end

          // then each band at both calibration levels, at ratio 12
          BIAS: if (timer >= 9'(BIAS_WAIT)) begin
            state <= LOAD;
            timer <= '0;
            force_mid <= 1'b1;
            force_low <= 1'b1;
            calibrating <= 1'b1;
            cal_step <= '0;
            band_try <= '0;
            restore <= 1'b0;
          end

          // ratio to the modulator, then C1 and vctrl settle at their level
          LOAD: begin
            if (load_req == ack_seen) begin
              load_req <= ~load_req;
              load_code <= calibrating ? CAL_CODE : target;
              load_step <= '0;
              // the calibration ratio is loaded into a cleared modulator (doc/failures/logic-calibration-ratio.md)
              load_clear <= calibrating;
              state <= FORCE;
              timer <= '0;
            end else if (timer >= 9'(ACK_WAIT)) begin
              state <= FORCE;
              timer <= '0;
            end
            search_step <= '0;
            band_sar <= '0;
            if (!calibrating)
              band_try <= restore ? cal_band : 3'b100;
          end

          FORCE: if (timer >= 9'(FORCE_WAIT)) begin
            timer <= '0;
            if (!calibrating && (restore || band_override)) begin
              state <= DECIDE;
            end else begin
              state <= HOLD;
              div_en <= 1'b0;
              hold_wait <= 6'(READ_WAIT);
            end
          end

          // divider held: the window starts when it is released on a reference edge
          HOLD: if (timer >= 9'(hold_wait)) begin
            state <= COUNT;
            timer <= '0;
            count_start <= div_edges;
            div_en <= 1'b1;
          end

          COUNT: if (timer == window_last) begin
            state <= READ;
            timer <= '0;
            div_en <= 1'b0;
          end

          READ: if (timer >= 9'(READ_WAIT)) begin
            state <= HOLD;
            timer <= '0;
            hold_wait <= 6'(BAND_WAIT);

            if (calibrating) begin
              // bands in turn, each at the level where the one before ended
              cal_step <= cal_step + 4'd1;
              if (cal_step == 4'd15) begin
                calibrating <= 1'b0;
                cal_valid <= 1'b1;
                force_low <= 1'b0;
                force_high <= 1'b0;
                searching <= 1'b1;
                div_en <= 1'b1;
                state <= LOAD;
              end else if (cal_step[0] == 1'b0) begin
                force_low <= ~force_low;
                force_high <= ~force_high;
                hold_wait <= 6'(LEVEL_WAIT);
              end else begin
                band_try <= band_try + 3'd1;
              end
            end else begin
              case (search_step)
                // binary steps, a slower band is kept while it still runs at or above the target
                3'd0, 3'd1: begin
                  if (count >= 10'd32) begin
                    band_sar <= band_try;
                    band_try <= band_try | (3'b010 >> search_step);
                  end else begin
                    band_try <= band_sar | (3'b010 >> search_step);
                  end
                  search_step <= search_step + 3'd1;
                end
                3'd2: begin
                  if (count < 10'd32)
                    band_try <= band_sar;
                  search_step <= 3'd3;
                end

                // the chosen band over 64 cycles, then its neighbour on the far side of the target
                3'd3: begin
                  band_kept <= band_try;
                  count_kept <= count;
                  search_step <= 3'd4;
                  if (count >= 10'd64 && band_try != 3'd7)
                    band_try <= band_try + 3'd1;
                  else if (count < 10'd64 && band_try != 3'd0)
                    band_try <= band_try - 3'd1;
                  else
                    state <= DECIDE;
                end

                // the nearer is kept, on a tie the faster, because vctrl rises as the die cools
                default: begin
                  if (count_error < kept_error || (count_error == kept_error && count >= 10'd64)) begin
                    band_kept <= band_try;
                    count_kept <= count;
                  end
                  state <= DECIDE;
                end
              endcase
            end
          end

          DECIDE: begin
            timer <= '0;
            div_en <= 1'b1;
            if (restore || band_override || band_found) begin
              searching <= 1'b0;
              if (!restore && !band_override)
                cal_band <= band_chosen;
              if (restore)
                fallback_valid <= 1'b0;
              if (preset_low || preset_high) begin
                state <= PRESET;
                force_low <= preset_low;
                force_high <= preset_high && !preset_low;
              end else begin
                // the 240-cycle minimum of busy counts from the release, since the loop starts
                // settling only here
                state <= TRACK;
                busy_timer <= '0;
                force_mid <= 1'b0;
                cp_en <= 1'b1;
                detect_restart <= 1'b1;
              end
            end else if (fallback_valid) begin
              state <= LOAD;
              restore <= 1'b1;
              target <= fallback_code;
              cal_band <= fallback_band;
            end else begin
              state <= IDLE;
              busy <= 1'b0;
              pll_en <= 1'b0;
              div_en <= 1'b0;
              force_mid <= 1'b0;
              searching <= 1'b0;
            end
          end

          PRESET: if (timer >= 9'(LEVEL_WAIT)) begin
            state <= TRACK;
            timer <= '0;
            busy_timer <= '0;
            force_mid <= 1'b0;
            force_low <= 1'b0;
            force_high <= 1'b0;
            cp_en <= 1'b1;
            detect_restart <= 1'b1;
          end

          TRACK: begin
            if (relock || time_out_search) begin
              // search again from vmid with the output gated, keeping a hop's fallback
              state <= LOAD;
              timer <= '0;
              busy <= 1'b1;
              attempts <= attempts + 2'd1;
              if (!busy) begin
                busy_timer <= '0;
                fallback_code <= target;
                fallback_band <= cal_band;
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
            end else if (fall_back) begin
              // the previous ratio, band and pump code, relocked with the output gated
              state <= LOAD;
              timer <= '0;
              busy <= 1'b1;
              locked_reg <= 1'b0;
              clk_en <= 1'b0;
              cp_en <= 1'b0;
              force_mid <= 1'b1;
              restore <= 1'b1;
              target <= fallback_code;
              cal_band <= fallback_band;
              in_band <= 1'b0;
              boost <= 1'b0;
              watch_arm <= 1'b0;
            end else if (give_up) begin
              state <= IDLE;
              busy <= 1'b0;
              locked_reg <= 1'b0;
              pll_en <= 1'b0;
              div_en <= 1'b0;
              cp_en <= 1'b0;
              clk_en <= 1'b0;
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
              end else if (slip_lost || pin_lost) begin
                locked_reg <= 1'b0;
              end else if (outside) begin
                detect_restart <= 1'b1;
              end else if (lock_gained) begin
                // the detector's reference difference was taken while the loop still settled,
                // so it is taken again here to leave a whole count of margin either side
                locked_reg <= 1'b1;
                clk_en <= 1'b1;
                detect_restart <= 1'b1;
                attempts <= '0;
              end

              // rearmed once the divider side has cleared its trip
              if (!watch_arm && !watchdog_seen)
                watch_arm <= 1'b1;

              if (busy && locked_reg && busy_timer >= 9'(HOP_MIN_BUSY)) begin
                busy <= 1'b0;
                in_band <= 1'b0;
                boost <= 1'b0;
              end else if (boost && quiet >= 8'(BOOST_QUIET) && busy_timer >= 9'(HOP_BOOST)) begin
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
