// mystrobe_logic: the PLL's calibration and control logic (architecture section 3).
// Two clocks, asynchronous to each other: ref_clk (the register bus, the sequencer, the band search,
// the lock detector) and fb_clk (the Gray fb counts and the reference watchdog). Crossings: j[] and the
// Gray counts into ref through first flops plus two-flop synchronisers (mystrobe_phase); the watchdog's
// lost flag into ref and its ack back through two-flop synchronisers (four-phase handshake); ref_tog
// into fb through a two-flop synchroniser. The register map, the bus timing, the states and the flags
// are given in rtl/README.md and fw/mystrobe_regs.h.
module mystrobe_logic (
  input  logic        ref_clk,   // reference, taken at the PFD's own ref node (200 MHz nominal)
  input  logic        fb_clk,    // divider output fb (200 MHz at lock)
  input  logic        rst_n,     // asynchronous power-on reset, active low
  input  logic [7:0]  j,         // Johnson state j7..j0 of tspc_div16
  input  logic [5:0]  addr,      // register bus, ref_clk domain
  input  logic [15:0] wdata,
  input  logic        we,
  input  logic        re,
  output logic [15:0] rdata,
  output logic        pfd_rst,   // 1 holds the PFD in reset (up = dn = 0)
  output logic        div_rstb,  // 0 holds the divider in reset
  output logic        hold,      // 1: pumps off, vint tied by tsel, vprop tied to vcm
  output logic [1:0]  tsel,      // vint tie: 00 vmid, 01 vlo, 10 vhi
  output logic [3:0]  vco_code,  // VCO bank b3..b0 (higher code, lower frequency)
  output logic [3:0]  ilfd_code, // ILFD L2 bank c3..c0
  output logic [1:0]  inj_bias,  // ILFD injection bias trim (from the table; may be unused by the ILFD)
  output logic [3:0]  ip_code,   // proportional-pump trim t3..t0: Ip = 0.5 mA x (0.6 + 0.06 ip_code)
  output logic        en_bias, en_rf, en_div, en_cp,   // separate enables (design review R18)
  output logic        lock,      // lock flag (pin)
  output logic        err        // any sticky error flag (pin)
);
  // Reset values of the joint table and the trim table (rtl/mystrobe_table.svh, design review R20).
`ifdef MYSTROBE_TABLE_FUNCS
  // Icarus 13 refuses array parameters (packed or unpacked): benches/logic/run.py --icarus writes the
  // same two tables as the functions table_reset and trim_reset into its build folder.
`include "mystrobe_table_funcs.svh"
`else
`include "mystrobe_table.svh"
  function automatic logic [15:0] table_reset(input logic [3:0] b);
    return MYSTROBE_TABLE[b];
  endfunction
  function automatic logic [3:0] trim_reset(input logic [2:0] r);
    return MYSTROBE_TRIM[r];
  endfunction
`endif
  localparam logic [15:0] ROW0_RESET = table_reset(4'd0);

  // ---------------------------------------------------------------- constants
  localparam logic [15:0] ID_VALUE     = 16'h6D01;  // 'm', revision 1
  localparam logic [15:0] MISSING_READ = 16'hFFFF;  // read of an address that does not exist
  localparam int          BIAS_CYCLES  = 60;        // en_bias to en_rf, en_div
  localparam int          RF_CYCLES    = 40;        // en_rf, en_div to the band search
  localparam int          CLOSE_CYCLES = 8;         // en_cp with the divider held, before the close edge
  localparam int          NOFB_CYCLES  = 32;        // ref cycles with no fb edge -> NOFB_ERR
  localparam int          WIN_CYCLES   = 256;       // lock-detector window

  // register addresses
  localparam logic [5:0] A_ID = 6'h00, A_CTRL = 6'h01, A_STATUS = 6'h02, A_REF = 6'h03, A_BAND = 6'h04,
                         A_TRIM = 6'h05, A_SEARCH = 6'h06, A_LOCKCFG = 6'h07, A_MEAS = 6'h08,
                         A_PHASE = 6'h09;
  // TRIMTAB[0..4] at 0x10..0x14, TABLE[0..15] at 0x20..0x2F

  // sequencer states (STATUS[11:8])
  typedef enum logic [3:0] {
    ST_IDLE = 4'd0, ST_BIAS = 4'd1, ST_RF = 4'd2, ST_SEARCH = 4'd3, ST_CLOSE = 4'd4,
    ST_LOCKDET = 4'd5, ST_LOCKED = 4'd6, ST_ERROR = 4'd7
  } state_t;

  // search steps
  typedef enum logic [2:0] {
    SP_SAR_APPLY = 3'd0, SP_SAR_WAIT = 3'd1, SP_DECIDE = 3'd2, SP_B0_WAIT = 3'd3,
    SP_R0_WAIT = 3'd4, SP_R15_WAIT = 3'd5
  } step_t;

  // ---------------------------------------------------------------- reset synchroniser (ref domain)
  logic rst_ref_n, rst_ref_s;
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) {rst_ref_n, rst_ref_s} <= 2'b00;
    else        {rst_ref_n, rst_ref_s} <= {rst_ref_s, 1'b1};
  end

  // ---------------------------------------------------------------- fb domain
  logic [2:0] gr, gf;
  logic       cnt_rst_n;
  logic       div_rstb_q;
  assign cnt_rst_n = rst_n & div_rstb_q;

  mystrobe_fbcount u_fbcount (.fb_clk(fb_clk), .cnt_rst_n(cnt_rst_n), .gr(gr), .gf(gf));

  logic [1:0] ref_div;      // ref_div[1] changes every second ref cycle: the watchdog's ref toggle
  logic       wd_lost, wd_ack;
  always_ff @(posedge ref_clk or negedge rst_ref_n) begin
    if (!rst_ref_n) ref_div <= '0;
    else            ref_div <= ref_div + 2'd1;
  end

  mystrobe_refwd #(.LIMIT(16)) u_refwd (
    .fb_clk(fb_clk), .rst_n(rst_n), .ref_tog(ref_div[1]), .ack(wd_ack), .lost(wd_lost)
  );

  logic wd_lost_s;
  mystrobe_sync #(.WIDTH(1)) u_lost_sync (.clk(ref_clk), .rst_n(rst_ref_n), .d(wd_lost), .q(wd_lost_s));

  // ---------------------------------------------------------------- phase sampler and measurement
  logic [3:0] ph_state;
  logic [6:0] ph_p, ph_dp;
  logic       fb_moved;
  mystrobe_phase u_phase (
    .ref_clk(ref_clk), .rst_n(rst_ref_n), .j(j), .gr(gr), .gf(gf),
    .state(ph_state), .p_out(ph_p), .dp(ph_dp), .moved(fb_moved)
  );

  logic               m_start, m_abort, m_done;
  logic signed [15:0] m_off;
  logic [7:0]         cfg_settle;
  logic [1:0]         cfg_wsel;
  mystrobe_meas u_meas (
    .ref_clk(ref_clk), .rst_n(rst_ref_n), .start(m_start), .abort(m_abort), .settle(cfg_settle),
    .wsel(cfg_wsel), .dp(ph_dp), .done(m_done), .off(m_off)
  );

  // ---------------------------------------------------------------- configuration registers
  logic [2:0]  cfg_ref;
  logic [3:0]  cfg_centre;
  logic [1:0]  cfg_ptol, cfg_dtol;
  logic [2:0]  cfg_maxwin;
  logic [3:0]  trimtab [5];
  logic [13:0] table_q [16];

  state_t state;
  logic   seq_busy, busy;
  logic   start_q, stop_q;     // a CTRL.START / CTRL.STOP accepted at the last ref edge, acted on at this one
  assign seq_busy = (state == ST_BIAS) || (state == ST_RF) || (state == ST_SEARCH) ||
                    (state == ST_CLOSE) || (state == ST_LOCKDET);
  // busy as the bus sees it (STATUS.BUSY and the refusals): an accepted START counts as busy and an
  // accepted STOP as idle from the edge that takes the write, one edge before the sequencer acts on them
  assign busy = (seq_busy || start_q) && !stop_q;

  // sticky flags
  logic f_lol, f_band, f_lockerr, f_nofb, f_reflost, f_reg;
  logic lock_q;

  // ---------------------------------------------------------------- bus decode
  // A write is accepted (wr_ok) or refused (wr_bad: ignored, REG_ERR set); a refused write changes
  // nothing else. Refused: an address that does not exist, a read-only register, a reserved bit set,
  // a code out of range, CTRL.start (or start with stop) while busy, a configuration register
  // (REF, SEARCH, LOCKCFG, TRIMTAB, TABLE) while busy. Each register's strobe is decoded from its own
  // address and value checks alone, so a write into one register does not wait on the others' checks
  // (the bus's inputs arrive up to 1.0 ns into the ref cycle: flow/mystrobe_logic.sdc).
  logic wr_ctrl, wr_status, wr_ref, wr_search, wr_lockcfg, wr_trim, wr_table;
  logic wr_ok, wr_bad;
  logic cmd_start, cmd_stop;
  always_comb begin
    wr_ctrl    = we && (addr == A_CTRL) && (wdata[15:2] == '0) && !(wdata[1] && wdata[0]) &&
                 !(wdata[0] && busy);
    wr_status  = we && (addr == A_STATUS) && (wdata[15:7] == '0) && !wdata[0];
    wr_ref     = we && (addr == A_REF) && (wdata[15:3] == '0) && (wdata[2:0] <= 3'd4) && !busy;
    wr_search  = we && (addr == A_SEARCH) && (wdata[15:10] == '0) && (wdata[7:0] >= 8'd4) && !busy;
    wr_lockcfg = we && (addr == A_LOCKCFG) && (wdata[15:11] == '0) && (wdata[10:8] >= 3'd2) && !busy;
    wr_trim    = we && (addr[5:3] == 3'b010) && (addr[2:0] <= 3'd4) && (wdata[15:4] == '0) && !busy;  // 0x10..0x14
    wr_table   = we && (addr[5:4] == 2'b10) && (wdata[15:14] == '0) && !busy;                       // 0x20..0x2F
    wr_ok      = wr_ctrl || wr_status || wr_ref || wr_search || wr_lockcfg || wr_trim || wr_table;
    wr_bad     = we && !wr_ok;   // read-only (ID, BAND, TRIM, MEAS, PHASE), missing, or refused
    cmd_start  = wr_ctrl && wdata[0];
    cmd_stop   = wr_ctrl && wdata[1];
  end

  // CTRL's commands are registered: the sequencer acts on them at the ref edge after the one that takes
  // the write, so the bus's decode and the sequencer's next state never share one ref cycle
  always_ff @(posedge ref_clk or negedge rst_ref_n) begin
    if (!rst_ref_n) {start_q, stop_q} <= 2'b00;
    else            {start_q, stop_q} <= {cmd_start, cmd_stop};
  end

  always_ff @(posedge ref_clk or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      cfg_ref    <= 3'd2;                 // 200 MHz
      cfg_settle <= 8'd20;
      cfg_wsel   <= 2'd1;                 // W = 64
      cfg_centre <= 4'd0;
      cfg_ptol   <= 2'd1;
      cfg_dtol   <= 2'd1;
      cfg_maxwin <= 3'd4;
      for (int i = 0; i < 5; i++)  trimtab[i] <= trim_reset(3'(i));
      for (int i = 0; i < 16; i++) table_q[i] <= 14'(table_reset(4'(i)));
    end else begin
      if (wr_ref)     cfg_ref <= wdata[2:0];
      if (wr_search)  {cfg_wsel, cfg_settle} <= wdata[9:0];
      if (wr_lockcfg) {cfg_maxwin, cfg_dtol, cfg_ptol, cfg_centre} <= wdata[10:0];
      if (wr_trim)    trimtab[addr[2:0]] <= wdata[3:0];
      if (wr_table)   table_q[addr[3:0]] <= wdata[13:0];
    end
  end

  // ---------------------------------------------------------------- sequencer, band search, lock detector
  step_t              sp;
  logic [6:0]         cnt;           // BIAS, RF, CLOSE timers
  logic [3:0]         band, code, trial;
  logic [1:0]         bitpos;
  logic               have_hi;
  logic signed [15:0] hi_off, lo_neg, meas_q;   // lo_neg: minus the last refused trial's offset
  logic [5:0]         nofb_cnt;
  logic [7:0]         win_cnt;
  logic [14:0]        win_sum;       // up to 256 x 127: no wrap, so no alias of a fast fb
  logic               win_phok;
  logic [2:0]         nwin;
  logic               good;
  logic               start_req;
  logic               hold_q, pfd_rst_q;
  logic [1:0]         tsel_q;
  logic [3:0]         vco_q, ilfd_q, ip_q;
  logic [1:0]         inj_q;
  logic               en_bias_q, en_rf_q, en_div_q, en_cp_q;

  // the proportional-pump code: clamp(TRIM[ref_code] + ip_adj of the band, 0, 15)
  logic signed [5:0] ip_sum;
  logic [3:0]        ip_next;
  always_comb begin
    ip_sum  = $signed({2'b00, trimtab[cfg_ref]}) + $signed({{2{table_q[band][13]}}, table_q[band][13:10]});
    if (ip_sum < 6'sd0)       ip_next = 4'd0;
    else if (ip_sum > 6'sd15) ip_next = 4'd15;
    else                      ip_next = ip_sum[3:0];
  end

  // lock detector: phase of this sample against the centre, drift of a window
  logic signed [3:0]  ph_err;
  logic               ph_ok;
  logic signed [15:0] drift;
  logic               win_ok;
  always_comb begin
    ph_err = $signed(ph_state - cfg_centre);
    ph_ok  = (ph_err <= $signed({2'b00, cfg_ptol})) && (ph_err >= -$signed({2'b00, cfg_ptol}));
    drift  = $signed({1'b0, win_sum + {8'd0, ph_dp}}) - 16'sd4096;   // 16 x 256 at fb = ref
    win_ok = win_phok && ph_ok && (drift <= $signed({14'd0, cfg_dtol})) &&
             (drift >= -$signed({14'd0, cfg_dtol}));
  end

  // ref lost, seen in the ref domain (once ref runs again)
  logic ref_back;
  assign ref_back = wd_lost_s && !wd_ack;

  function automatic logic [3:0] bit4(input logic [1:0] k);
    return 4'd1 << k;
  endfunction

  always_ff @(posedge ref_clk or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      state     <= ST_IDLE;
      sp        <= SP_SAR_APPLY;
      cnt       <= '0;
      band      <= '0;
      code      <= '0;
      trial     <= '0;
      bitpos    <= '0;
      have_hi   <= 1'b0;
      hi_off    <= '0;
      lo_neg    <= '0;
      meas_q    <= '0;
      nofb_cnt  <= '0;
      win_cnt   <= '0;
      win_sum   <= '0;
      win_phok  <= 1'b1;
      nwin      <= '0;
      good      <= 1'b0;
      start_req <= 1'b1;                  // auto-start after reset
      {f_lol, f_band, f_lockerr, f_nofb, f_reflost, f_reg} <= '0;
      wd_ack    <= 1'b0;
      lock_q    <= 1'b0;
      hold_q    <= 1'b1;
      pfd_rst_q <= 1'b1;
      div_rstb_q <= 1'b0;
      tsel_q    <= 2'b00;
      vco_q     <= ROW0_RESET[3:0];
      ilfd_q    <= ROW0_RESET[7:4];
      inj_q     <= ROW0_RESET[9:8];
      ip_q      <= trim_reset(3'd2);
      {en_bias_q, en_rf_q, en_div_q, en_cp_q} <= '0;
      m_start   <= 1'b0;
      m_abort   <= 1'b0;
    end else begin
      m_start <= 1'b0;
      m_abort <= 1'b0;
      if (m_done) meas_q <= m_off;

      // sticky flags: a STATUS write clears those whose bit is 1 (W1C); a flag set below in the same
      // cycle stays set (the later assignment wins)
      if (wr_status) begin
        if (wdata[1]) f_lol     <= 1'b0;
        if (wdata[2]) f_band    <= 1'b0;
        if (wdata[3]) f_lockerr <= 1'b0;
        if (wdata[4]) f_nofb    <= 1'b0;
        if (wdata[5]) f_reflost <= 1'b0;
        if (wdata[6]) f_reg     <= 1'b0;
      end
      if (wr_bad)   f_reg     <= 1'b1;     // a refused write
      if (ref_back) f_reflost <= 1'b1;     // REF_LOST, whatever the state

      // watchdog handshake: raise ack once lost is seen (after the restart below), drop it when lost falls
      if (ref_back)                   wd_ack <= 1'b1;
      else if (wd_ack && !wd_lost_s)  wd_ack <= 1'b0;

      // fb activity while the divider runs
      if (div_rstb_q && (state == ST_SEARCH || state == ST_LOCKDET || state == ST_LOCKED) && !fb_moved)
        nofb_cnt <= nofb_cnt + 6'd1;
      else
        nofb_cnt <= '0;

      if (stop_q) begin
        // CTRL.stop: everything off, loop open, divider held
        state     <= ST_IDLE;
        start_req <= 1'b0;
        m_abort   <= 1'b1;
        lock_q    <= 1'b0;
        hold_q    <= 1'b1;
        pfd_rst_q <= 1'b1;
        div_rstb_q <= 1'b0;
        tsel_q    <= 2'b00;
        {en_bias_q, en_rf_q, en_div_q, en_cp_q} <= '0;
      end else if (start_q) begin
        // CTRL.start (accepted only when not busy): re-run from the bias wait; enables already on stay on
        state     <= ST_BIAS;
        cnt       <= 7'(BIAS_CYCLES - 1);
        en_bias_q <= 1'b1;
        en_cp_q   <= 1'b0;                // the pumps come back at the close
        m_abort   <= 1'b1;
        lock_q    <= 1'b0;
        hold_q    <= 1'b1;
        pfd_rst_q <= 1'b1;
        tsel_q    <= 2'b00;
      end else if (ref_back && (state == ST_SEARCH || state == ST_CLOSE || state == ST_LOCKDET ||
                                state == ST_LOCKED)) begin
        // the reference came back after the watchdog fired: restart the band search (R9)
        state      <= ST_SEARCH;
        sp         <= SP_SAR_APPLY;
        code       <= '0;
        bitpos     <= 2'd3;
        have_hi    <= 1'b0;
        m_abort    <= 1'b1;
        lock_q     <= 1'b0;
        hold_q     <= 1'b1;
        pfd_rst_q  <= 1'b1;
        en_cp_q    <= 1'b0;
        div_rstb_q <= 1'b1;
        tsel_q     <= 2'b00;
      end else if (nofb_cnt == 6'(NOFB_CYCLES - 1) && !fb_moved) begin
        // no fb edge for NOFB_CYCLES ref cycles with the divider running
        f_nofb    <= 1'b1;
        state     <= ST_ERROR;
        m_abort   <= 1'b1;
        lock_q    <= 1'b0;
        en_cp_q   <= 1'b0;
        hold_q    <= 1'b1;
        pfd_rst_q <= 1'b1;
        tsel_q    <= 2'b00;
      end else begin
        case (state)
          ST_IDLE: begin
            if (start_req) begin
              start_req <= 1'b0;
              state     <= ST_BIAS;
              cnt       <= 7'(BIAS_CYCLES - 1);
              en_bias_q <= 1'b1;
            end
          end
          ST_BIAS: begin
            if (cnt == '0) begin
              state      <= ST_RF;
              cnt        <= 7'(RF_CYCLES - 1);
              en_rf_q    <= 1'b1;
              en_div_q   <= 1'b1;
              div_rstb_q <= 1'b0;
            end else cnt <= cnt - 7'd1;
          end
          ST_RF: begin
            if (cnt == '0) begin
              state      <= ST_SEARCH;
              sp         <= SP_SAR_APPLY;
              code       <= '0;
              bitpos     <= 2'd3;
              have_hi    <= 1'b0;
              div_rstb_q <= 1'b1;             // the divider runs free during the search (loop open)
            end else cnt <= cnt - 7'd1;
          end
          ST_SEARCH: begin
            case (sp)
              SP_SAR_APPLY: begin
                trial   <= code | bit4(bitpos);
                band    <= code | bit4(bitpos);
                vco_q   <= table_q[code | bit4(bitpos)][3:0];
                ilfd_q  <= table_q[code | bit4(bitpos)][7:4];
                inj_q   <= table_q[code | bit4(bitpos)][9:8];
                tsel_q  <= 2'b00;
                m_start <= 1'b1;
                sp      <= SP_SAR_WAIT;
              end
              SP_SAR_WAIT: begin
                if (m_done) begin
                  if (m_off >= 0) begin
                    code    <= trial;
                    hi_off  <= m_off;
                    have_hi <= 1'b1;
                  end else begin
                    lo_neg  <= -m_off;       // the last refused trial is code + 1 (negated here, so
                                             // the choice below is one compare)
                  end
                  if (bitpos == 2'd0) sp <= SP_DECIDE;
                  else begin
                    bitpos <= bitpos - 2'd1;
                    sp     <= SP_SAR_APPLY;
                  end
                end
              end
              SP_DECIDE: begin
                if (!have_hi) begin
                  // no band was fast enough yet: band 0 itself is measured
                  band    <= 4'd0;
                  vco_q   <= table_q[0][3:0];
                  ilfd_q  <= table_q[0][7:4];
                  inj_q   <= table_q[0][9:8];
                  tsel_q  <= 2'b00;
                  m_start <= 1'b1;
                  sp      <= SP_B0_WAIT;
                end else if (code == 4'd15 && hi_off != 0) begin
                  // the target lies below band 15 at vmid: reach of band 15 at vlo (R7)
                  band    <= 4'd15;
                  vco_q   <= table_q[15][3:0];
                  ilfd_q  <= table_q[15][7:4];
                  inj_q   <= table_q[15][9:8];
                  tsel_q  <= 2'b01;
                  m_start <= 1'b1;
                  sp      <= SP_R15_WAIT;
                end else if (code == 4'd15 || hi_off <= lo_neg) begin
                  state <= ST_CLOSE;
                  band  <= code;
                end else begin
                  state <= ST_CLOSE;
                  band  <= code + 4'd1;
                end
              end
              SP_B0_WAIT: begin
                if (m_done) begin
                  if (m_off >= 0) begin
                    hi_off  <= m_off;
                    have_hi <= 1'b1;
                    sp      <= SP_DECIDE;      // bracket (0, 1): the nearer is kept
                  end else begin
                    // the target lies above band 0 at vmid: reach of band 0 at vhi (R7)
                    tsel_q  <= 2'b10;
                    m_start <= 1'b1;
                    sp      <= SP_R0_WAIT;
                  end
                end
              end
              SP_R0_WAIT, SP_R15_WAIT: begin
                if (m_done) begin
                  if ((sp == SP_R0_WAIT) ? (m_off >= 0) : (m_off <= 0)) begin
                    state <= ST_CLOSE;        // band already holds 0 or 15
                  end else begin
                    f_band    <= 1'b1;        // out of reach: BAND_ERR, the loop stays open
                    state     <= ST_ERROR;
                    tsel_q    <= 2'b00;
                  end
                end
              end
              default: sp <= SP_SAR_APPLY;
            endcase
            cnt <= 7'(CLOSE_CYCLES - 1);          // the CLOSE timer, loaded while searching
          end
          ST_CLOSE: begin
            // the chosen band's row at vmid, the pumps enabled, the divider held; then, on one ref edge,
            // the PFD leaves reset, the divider is released and hold falls (R8)
            vco_q      <= table_q[band][3:0];
            ilfd_q     <= table_q[band][7:4];
            inj_q      <= table_q[band][9:8];
            tsel_q     <= 2'b00;
            ip_q       <= ip_next;
            en_cp_q    <= 1'b1;
            div_rstb_q <= 1'b0;
            if (cnt == '0) begin
              state      <= ST_LOCKDET;
              pfd_rst_q  <= 1'b0;
              div_rstb_q <= 1'b1;
              hold_q     <= 1'b0;
              win_cnt    <= '0;
              win_sum    <= '0;
              win_phok   <= 1'b1;
              nwin       <= '0;
              good       <= 1'b0;
            end else cnt <= cnt - 7'd1;
          end
          ST_LOCKDET, ST_LOCKED: begin
            if (win_cnt == 8'(WIN_CYCLES - 1)) begin
              win_cnt  <= '0;
              win_sum  <= '0;
              win_phok <= 1'b1;
              if (state == ST_LOCKED) begin
                if (!win_ok) begin
                  // a window failing after lock: LOL (sticky), back to lock detection
                  f_lol  <= 1'b1;
                  lock_q <= 1'b0;
                  state  <= ST_LOCKDET;
                  nwin   <= '0;
                  good   <= 1'b0;
                end
              end else begin
                if (win_ok && good) begin
                  lock_q <= 1'b1;
                  state  <= ST_LOCKED;
                end else if (nwin == cfg_maxwin - 3'd1) begin
                  // no lock within cfg_maxwin windows: LOCK_ERR, loop opened (R10)
                  f_lockerr  <= 1'b1;
                  state      <= ST_ERROR;
                  en_cp_q    <= 1'b0;
                  hold_q     <= 1'b1;
                  pfd_rst_q  <= 1'b1;
                end
                good <= win_ok;
                nwin <= nwin + 3'd1;
              end
            end else begin
              win_cnt  <= win_cnt + 8'd1;
              win_sum  <= win_sum + {8'd0, ph_dp};
              win_phok <= win_phok && ph_ok;
            end
          end
          ST_ERROR: ;                            // loop open, hold; left by CTRL.start or stop
          default: state <= ST_IDLE;
        endcase
      end
    end
  end

  // ---------------------------------------------------------------- read port (registered)
  // STATUS.LOCK is the pin's value as the ref domain sees it: the lock flop cleared by the synchronised
  // lost, so no fb-domain flop reaches rdata unsynchronised (the pin itself clears with no ref edge)
  logic [15:0] status;
  assign status = {4'd0, state, busy, f_reg, f_reflost, f_nofb, f_lockerr, f_band, f_lol, lock_q & ~wd_lost_s};

  always_ff @(posedge ref_clk or negedge rst_ref_n) begin
    if (!rst_ref_n) rdata <= '0;
    else if (re) begin
      casez (addr)
        A_ID:      rdata <= ID_VALUE;
        A_CTRL:    rdata <= 16'h0000;
        A_STATUS:  rdata <= status;
        A_REF:     rdata <= {13'd0, cfg_ref};
        A_BAND:    rdata <= {12'd0, band};
        A_TRIM:    rdata <= {12'd0, ip_q};
        A_SEARCH:  rdata <= {6'd0, cfg_wsel, cfg_settle};
        A_LOCKCFG: rdata <= {5'd0, cfg_maxwin, cfg_dtol, cfg_ptol, cfg_centre};
        A_MEAS:    rdata <= meas_q;
        A_PHASE:   rdata <= {9'd0, ph_p};
        6'b01_0???: rdata <= (addr[2:0] <= 3'd4) ? {12'd0, trimtab[addr[2:0]]} : MISSING_READ;
        6'b10_????: rdata <= {2'b00, table_q[addr[3:0]]};
        default:   rdata <= MISSING_READ;
      endcase
    end
  end

  // ---------------------------------------------------------------- outputs
  // The watchdog acts with no ref edge: lost clears lock and forces hold and the PFD reset at once.
  assign lock      = lock_q & ~wd_lost;
  assign hold      = hold_q | wd_lost;
  assign pfd_rst   = pfd_rst_q | wd_lost;
  assign tsel      = wd_lost ? 2'b00 : tsel_q;
  assign div_rstb  = div_rstb_q;
  assign vco_code  = vco_q;
  assign ilfd_code = ilfd_q;
  assign inj_bias  = inj_q;
  assign ip_code   = ip_q;
  assign en_bias   = en_bias_q;
  assign en_rf     = en_rf_q;
  assign en_div    = en_div_q;
  assign en_cp     = en_cp_q;
  assign err       = f_lol | f_band | f_lockerr | f_nofb | f_reflost | f_reg | wd_lost;
endmodule
