// cases.svh: the logic bench's cases, included into tb_logic. Each task is one named case; each starts
// from defaults() and a power-on reset, and ends with exactly one result() line.

localparam logic [5:0] A_ID = 6'h00, A_CTRL = 6'h01, A_STATUS = 6'h02, A_REF = 6'h03, A_BAND = 6'h04,
                       A_TRIM = 6'h05, A_SEARCH = 6'h06, A_LOCKCFG = 6'h07, A_MEAS = 6'h08, A_PHASE = 6'h09;
localparam logic [15:0] S_LOCK = 16'h0001, S_LOL = 16'h0002, S_BAND_ERR = 16'h0004, S_LOCK_ERR = 16'h0008,
                        S_NOFB = 16'h0010, S_REF_LOST = 16'h0020, S_REG_ERR = 16'h0040, S_BUSY = 16'h0080;
localparam logic [3:0] ST_IDLE = 4'd0, ST_SEARCH = 4'd3, ST_LOCKDET = 4'd5, ST_LOCKED = 4'd6, ST_ERROR = 4'd7;

real lock_ns_200 = -1.0;      // lock time of lock_200mhz, for start_while_running

// the writable and slow-moving registers, read in one pass (REF, BAND, TRIM, SEARCH, LOCKCFG, TRIMTAB,
// TABLE): a refused write must leave all of them as they were
logic [15:0] dump_a [28], dump_b [28];
task automatic dump(input bit second);
  logic [15:0] d [28];
  logic [15:0] v;
  rd(A_REF, v);     d[0] = v;
  rd(A_BAND, v);    d[1] = v;
  rd(A_TRIM, v);    d[2] = v;
  rd(A_SEARCH, v);  d[3] = v;
  rd(A_LOCKCFG, v); d[4] = v;
  for (int i = 0; i < 5; i++)  begin rd(6'(6'h10 + i), v); d[5 + i] = v; end
  for (int i = 0; i < 16; i++) begin rd(6'(6'h20 + i), v); d[10 + i] = v; end
  rd(A_ID, v);      d[26] = v;
  d[27] = {12'd0, dut.state};
  for (int i = 0; i < 28; i++) if (second) dump_b[i] = d[i]; else dump_a[i] = d[i];
endtask

function automatic bit same();
  for (int i = 0; i < 28; i++) if (dump_a[i] !== dump_b[i]) return 0;
  return 1;
endfunction

// fields of a reset row
function automatic logic [3:0] row_vco(input logic [3:0] b);
  logic [15:0] r = table_reset(b);
  return r[3:0];
endfunction
function automatic logic [3:0] row_ilfd(input logic [3:0] b);
  logic [15:0] r = table_reset(b);
  return r[7:4];
endfunction

// the ip_code the logic must apply with the reset tables: clamp(TRIM[code] + ip_adj(band), 0, 15)
function automatic logic [3:0] exp_ip(input logic [2:0] code, input logic [3:0] band);
  logic [15:0] r = table_reset(band);
  int sum = int'(trim_reset(code)) + int'($signed(r[13:10]));
  return (sum < 0) ? 4'd0 : (sum > 15) ? 4'd15 : 4'(sum);
endfunction

// STOP, then registers, then START: how the bring-up loads REF and the table over the auto-start
task automatic stop();
  wr(A_CTRL, 16'h0002);
endtask
task automatic start();
  wr(A_CTRL, 16'h0001);
endtask
task automatic set_ref_mhz(input real mhz);
  tref_ps = 1e6 / mhz;
endtask
// put band b's vmid frequency at f (Hz), keeping the step
task automatic band_at(input int b, input real f);
  f_top = f + f_step * real'(b);
endtask

// ------------------------------------------------------------------------------------------------ cases
task automatic c_reset_values();
  bit ok = 1;
  string why = "";
  logic [15:0] v;
  defaults();
  rst_n = 1'b0;
  #(20000.0);
  if (!(hold && pfd_rst && !div_rstb && !en_bias && !en_rf && !en_div && !en_cp && !lock && !err &&
        tsel == 2'b00 && vco_code == row_vco(4'd0) && ilfd_code == row_ilfd(4'd0))) begin
    ok = 0; why = {why, " outputs-in-reset"};
  end
  por();
  rd(A_ID, v);      if (v != 16'h6D01) begin ok = 0; why = {why, $sformatf(" ID=%h", v)}; end
  rd(A_CTRL, v);    if (v != 16'h0000) begin ok = 0; why = {why, " CTRL"}; end
  rd(A_REF, v);     if (v != 16'h0002) begin ok = 0; why = {why, " REF"}; end
  rd(A_SEARCH, v);  if (v != 16'h0114) begin ok = 0; why = {why, " SEARCH"}; end
  rd(A_LOCKCFG, v); if (v != 16'h0450) begin ok = 0; why = {why, " LOCKCFG"}; end
  for (int i = 0; i < 5; i++) begin
    rd(6'(6'h10 + i), v);
    if (v != {12'd0, trim_reset(3'(i))}) begin ok = 0; why = {why, $sformatf(" TRIMTAB%0d", i)}; end
  end
  for (int i = 0; i < 16; i++) begin
    rd(6'(6'h20 + i), v);
    if (v != table_reset(4'(i))) begin ok = 0; why = {why, $sformatf(" TABLE%0d", i)}; end
    if (row_vco(4'(i)) != 4'(i)) begin ok = 0; why = {why, $sformatf(" row%0d-vco_code-not-%0d", i, i)}; end
  end
  begin
    logic [5:0] miss [7] = '{6'h0A, 6'h0F, 6'h15, 6'h17, 6'h18, 6'h30, 6'h3F};
    for (int i = 0; i < 7; i++) begin
      rd(miss[i], v);
      if (v != 16'hFFFF) begin ok = 0; why = {why, $sformatf(" miss%h=%h", miss[i], v)}; end
    end
  end
  rd(A_STATUS, v);
  if ((v & 16'h007E) != 0) begin ok = 0; why = {why, " flags"}; end
  result("reset_values", ok, why);
endtask

// R18 and R8: the enables in order, then the close on one ref edge
task automatic c_sequence_r18_r8();
  bit ok = 1, got;
  string why = "";
  real t;
  defaults();
  por();
  wait_lock(10000.0, got, t);
  if (!got) begin ok = 0; why = {why, " no-lock"}; end
  if (c_en_bias < 0 || c_en_rf - c_en_bias != 60 || c_en_div != c_en_rf) begin
    ok = 0; why = {why, $sformatf(" bias@%0d rf@%0d div@%0d", c_en_bias, c_en_rf, c_en_div)};
  end
  if (c_div_first - c_en_rf != 40) begin ok = 0; why = {why, " divider-release"}; end
  if (!(c_en_cp > c_en_rf + 40 + 4 * 84)) begin ok = 0; why = {why, $sformatf(" en_cp@%0d", c_en_cp)}; end
  if (!(c_pfdrel == c_divrel && c_divrel == c_holdrel && c_holdrel == c_en_cp + 7)) begin
    ok = 0; why = {why, $sformatf(" close: pfd_rst@%0d div_rstb@%0d hold@%0d", c_pfdrel, c_divrel, c_holdrel)};
  end
  result("sequence_r18_r8", ok, $sformatf("ref edges after rst_n: en_bias %0d, en_rf and en_div %0d, divider released %0d, en_cp %0d, close %0d%s",
         c_en_bias - c_rel, c_en_rf - c_rel, c_div_first - c_rel, c_en_cp - c_rel, c_holdrel - c_rel, why));
endtask

// lock at a reference with its REF code: band, trim, the model's true phase lock, the time from reset
task automatic lock_at(input string name, input real mhz, input logic [2:0] code, input int band_exp);
  bit ok = 1, got;
  string why = "";
  real t;
  logic [15:0] v;
  defaults();
  set_ref_mhz(mhz);
  por();
  if (code != 3'd2) begin
    stop();
    wr(A_REF, {13'd0, code});
    start();
  end
  wait_lock(10000.0, got, t);
  if (!got) begin ok = 0; why = {why, " no-lock"}; end
  else begin
    if (t > 10000.0) begin ok = 0; why = {why, " late"}; end
    if (!model_locked()) begin ok = 0; why = {why, $sformatf(" false-lock(pfd %0.1f ps)", pfd_err_ps)}; end
  end
  rd(A_BAND, v);
  if (v != 16'(band_exp) || vco_code != 4'(band_exp)) begin ok = 0; why = {why, $sformatf(" band=%0d", v)}; end
  if (ip_code != exp_ip(code, 4'(band_exp))) begin ok = 0; why = {why, $sformatf(" ip=%0d", ip_code)}; end
  rd(A_STATUS, v);
  if ((v & 16'h007E) != 0 || err) begin ok = 0; why = {why, $sformatf(" status=%h", v)}; end
  if (name == "lock_200mhz") lock_ns_200 = t;
  result(name, ok, $sformatf("band %0d, lock_ns = %0.1f (%0d ref cycles)%s", vco_code, t,
         int'(t * 1000.0 / tref_ps), why));
endtask

// R6: the nearer of the two bracketing bands is kept
task automatic c_nearer(input string name, input real frac, input int band_exp);
  bit ok = 1, got;
  string why = "";
  real t;
  defaults();
  band_at(7, 6.4e9 + frac * f_step);        // the target lies frac of a step below band 7's vmid
  por();
  wait_lock(10000.0, got, t);
  if (!got || !model_locked()) begin ok = 0; why = {why, " no-lock"}; end
  if (vco_code != 4'(band_exp)) begin ok = 0; why = {why, $sformatf(" band=%0d", vco_code)}; end
  result(name, ok, $sformatf("target %0.2f step below band 7: band %0d, lock_ns = %0.1f%s", frac, vco_code,
         t, why));
endtask

// R7: an end band accepted through its reach at vlo or vhi
task automatic c_end_band(input string name, input real mhz, input logic [2:0] code, input int band,
                          input real f_vmid, input bit expect_ok);
  bit ok = 1, got;
  string why = "";
  real t;
  logic [15:0] v, meas;
  defaults();
  set_ref_mhz(mhz);
  band_at(band, f_vmid);
  por();
  stop();
  wr(A_REF, {13'd0, code});
  start();
  wait_lock(10000.0, got, t);
  rd(A_STATUS, v);
  rd(A_MEAS, meas);
  if (band == 15 && !seen_vlo) begin ok = 0; why = {why, " vlo-not-measured"}; end
  if (band == 0 && !seen_vhi) begin ok = 0; why = {why, " vhi-not-measured"}; end
  if (expect_ok) begin
    if (!got || !model_locked()) begin ok = 0; why = {why, " no-lock"}; end
    if (vco_code != 4'(band)) begin ok = 0; why = {why, $sformatf(" band=%0d", vco_code)}; end
    if (v & S_BAND_ERR) begin ok = 0; why = {why, " BAND_ERR"}; end
  end else begin
    if (got || lock) begin ok = 0; why = {why, " locked"}; end
    if (!(v & S_BAND_ERR) || !err) begin ok = 0; why = {why, " no-BAND_ERR"}; end
    if (st_state(v) != ST_ERROR || !hold || !pfd_rst) begin ok = 0; why = {why, " loop-not-open"}; end
  end
  result(name, ok, $sformatf("ref %0.1f MHz, band %0d at vmid %0.3f GHz: band %0d, status %h, last MEAS %0d%s",
         mhz, band, f_vmid / 1e9, vco_code, v, $signed(meas), why));
endtask

// R10: references out of band end flagged, never locked; the measurement is read without alias
task automatic c_oob(input string name, input real mhz, input int meas_lo, input int meas_hi);
  bit ok = 1, got;
  string why = "";
  real t;
  logic [15:0] v, meas;
  defaults();
  set_ref_mhz(mhz);
  por();
  wait_lock(12000.0, got, t);
  rd(A_STATUS, v);
  rd(A_MEAS, meas);
  if (got || lock) begin ok = 0; why = {why, " locked"}; end
  if (!(v & S_BAND_ERR) || !err || !hold) begin ok = 0; why = {why, " no-BAND_ERR"}; end
  if ($signed(meas) < meas_lo || $signed(meas) > meas_hi) begin ok = 0; why = {why, " MEAS"}; end
  result(name, ok, $sformatf("status %h, last MEAS %0d (expected %0d..%0d)%s", v, $signed(meas), meas_lo,
         meas_hi, why));
endtask

// R10: a loop that cannot lock gives LOCK_ERR within 4 windows of loop close and opens the loop
task automatic c_lock_err();
  bit ok = 1, got;
  string why = "";
  real t;
  logic [15:0] v;
  int c_close;
  defaults();
  loop_ok = 0;                               // pumps dead
  band_at(7, 6.4e9 + 0.4 * f_step);          // 30 MHz off: the phase runs away
  por();
  wait_state(ST_ERROR, 15000.0, got);
  c_close = c_holdrel;
  rd(A_STATUS, v);
  if (!got || !(v & S_LOCK_ERR)) begin ok = 0; why = {why, " no-LOCK_ERR"}; end
  if (!hold || !pfd_rst || lock || !err || en_cp) begin ok = 0; why = {why, " loop-not-open"}; end
  if (refcnt - c_close > 4 * 256 + 10) begin ok = 0; why = {why, " late"}; end
  if (lock_drops != 0) begin ok = 0; why = {why, " lock-seen"}; end
  result("r10_lock_err_no_lock", ok, $sformatf("LOCK_ERR %0d ref cycles after close, status %h%s",
         refcnt - c_close, v, why));
endtask

// Second review, case 1: the sampled phase {n, state} against the ideal one, every ref cycle, while the
// fb phase walks through every Johnson state; realistic fb and j delays after the clk edge.
task automatic c_case1(input string name, input real fbd, input real jd, input real ratio);
  bit ok = 1, got;
  string why = "";
  logic [15:0] v, meas;
  int exp_meas;
  defaults();
  fb_dly_ps = fbd;
  j_dly_ps = jd;
  meta_ps = 40.0;                               // changes 40 ps or less before a sample resolve either way
  f_override = 6.4e9 * ratio;
  por();
  ph_checks = 0; ph_miss = 0; ph_check_on = 1; meta_hits = 0;
  wait_state(ST_ERROR, 12000.0, got);          // the search ends in BAND_ERR: the VCO ignores the codes
  #(8000000.0);                                 // 8 us more of the free-running divider
  ph_check_on = 0;
  rd(A_MEAS, meas);
  exp_meas = int'(1024.0 * (ratio - 1.0));
  if (ph_miss != 0 || ph_checks < 2000) begin ok = 0; why = {why, " phase-misread"}; end
  if (meta_hits < 10) begin ok = 0; why = {why, " too-few-either-way-samples"}; end
  if ($signed(meas) < exp_meas - 1 || $signed(meas) > exp_meas + 1) begin ok = 0; why = {why, " MEAS"}; end
  result(name, ok, $sformatf("fb %0.0f ps, j %0.0f ps after clk, %0d changes in the 40 ps either-way window: %0d of %0d samples misread; MEAS %0d (%0d)%s",
         fbd, jd, meta_hits, ph_miss, ph_checks, $signed(meas), exp_meas, why));
endtask

// Second review, case 3: the lock detector judges the phase at its sampling flops
task automatic c_case3(input string name, input real skew, input logic [3:0] centre, input bit expect_lock);
  bit ok = 1, got;
  string why = "";
  real t;
  logic [15:0] v;
  int drops;
  defaults();
  ref_skew_ps = skew;
  por();
  if (centre != 4'd0) begin
    stop();
    wr(A_LOCKCFG, {5'd0, 3'd4, 2'd1, 2'd1, centre});
    start();
  end
  wait_lock(10000.0, got, t);
  if (expect_lock) begin
    if (!got || !model_locked()) begin ok = 0; why = {why, " no-lock"}; end
    drops = lock_drops;
    #(2048.0 * tref_ps);                            // 8 more windows
    rd(A_STATUS, v);
    if (lock_drops != drops || !lock || (v & S_LOL)) begin ok = 0; why = {why, " LOL"}; end
    rd(A_PHASE, v);
    if (!(v[3:0] == centre || v[3:0] == centre + 4'd1 || v[3:0] == centre - 4'd1)) begin
      ok = 0; why = {why, $sformatf(" state=%0d", v[3:0])};
    end
  end else begin
    wait_state(ST_ERROR, 8000.0, got);
    rd(A_STATUS, v);
    if (lock_drops != 0 || !(v & S_LOCK_ERR)) begin ok = 0; why = {why, " locked-or-no-LOCK_ERR"}; end
    rd(A_PHASE, v);
  end
  result(name, ok, $sformatf("sampling %0.0f ps after the PFD's ref, centre %0d: locked %0d, sampled state %0d, model phase %0.1f ps%s",
         skew, centre, lock_drops > 0 || lock, v[3:0], pfd_err_ps, why));
endtask

// R9: the reference stops after lock (2 us) and returns
task automatic c_ref_stop_locked();
  bit ok = 1, got;
  string why = "";
  real t, t_stop, t_fall;
  int fb0, fb_fall;
  logic [15:0] v;
  defaults();
  por();
  wait_lock(10000.0, got, t);
  if (!got) begin ok = 0; why = {why, " no-first-lock"}; end
  #(100000.0);
  @(negedge ref_pfd);
  ref_run = 0;                                // ref stays low from here
  t_stop = t_ref_last;
  fb0 = fbcnt;
  fb_fall = -1;
  while ($realtime - t_stop < 2.0e6) begin
    if (!lock && fb_fall < 0) begin fb_fall = fbcnt - fb0; t_fall = $realtime; end
    #(100.0);
  end
  // the watchdog: 16 fb edges after it last saw ref_div[1] move, which moves on every second ref edge
  // and reaches it through a two-flop synchroniser and an edge detector: at most 16 + 2 + 1 + 2
  if (fb_fall < 0) t_fall = t_stop;
  if (fb_fall < 0 || fb_fall > 21) begin ok = 0; why = {why, $sformatf(" lock-fell-after-%0d-fb", fb_fall)}; end
  if (!hold || !err || lock) begin ok = 0; why = {why, " no-hold-or-err"}; end
  ref_run = 1;
  wait_lock(10000.0, got, t);
  rd(A_STATUS, v);
  if (!got || !model_locked()) begin ok = 0; why = {why, " no-relock"}; end
  if (!(v & S_REF_LOST) || !err) begin ok = 0; why = {why, " no-REF_LOST"}; end
  wr(A_STATUS, S_REF_LOST);
  rd(A_STATUS, v);
  if ((v & 16'h007E) != 0 || err) begin ok = 0; why = {why, " flag-not-cleared"}; end
  result("r9_ref_stopped_after_lock", ok, $sformatf("lock fell %0d fb cycles (%0.1f ns) after the last ref edge; relock %0.1f us after the return%s",
         fb_fall, (t_fall - t_stop) / 1000.0, (($realtime - t_stop) / 1000.0 - 2000.0) / 1000.0, why));
endtask

// R9: the reference stops during the band search and returns: the search restarts
task automatic c_ref_stop_search();
  bit ok = 1, got;
  string why = "";
  real t;
  logic [15:0] v;
  defaults();
  por();
  wait_state(ST_SEARCH, 2000.0, got);
  #(800000.0);
  @(negedge ref_pfd);
  ref_run = 0;
  #(1.0e6);
  if (!err || !hold) begin ok = 0; why = {why, " no-err-pin"}; end
  ref_run = 1;
  wait_lock(10000.0, got, t);
  rd(A_STATUS, v);
  if (!got || !model_locked() || vco_code != 4'd7) begin ok = 0; why = {why, " no-relock"}; end
  if (!(v & S_REF_LOST)) begin ok = 0; why = {why, " no-REF_LOST"}; end
  result("r9_ref_stopped_in_search", ok, $sformatf("status %h, band %0d%s", v, vco_code, why));
endtask

// CTRL.start after lock re-runs the sequence and locks again
task automatic c_start_rerun();
  bit ok = 1, got;
  string why = "";
  real t;
  int c0, c1;
  logic [15:0] v;
  defaults();
  por();
  wait_lock(10000.0, got, t);
  if (!got) begin ok = 0; why = {why, " no-first-lock"}; end
  #(50000.0);
  c0 = refcnt;
  start();
  rd(A_STATUS, v);
  if (!(v & S_BUSY) || lock || en_cp || !hold) begin ok = 0; why = {why, " not-rerun"}; end
  wait_lock(10000.0, got, t);
  c1 = refcnt;
  rd(A_STATUS, v);
  if (!got || !model_locked() || vco_code != 4'd7) begin ok = 0; why = {why, " no-relock"}; end
  if ((v & 16'h007E) != 0) begin ok = 0; why = {why, $sformatf(" flags %h", v)}; end
  result("start_rerun_after_lock", ok, $sformatf("relock %0d ref cycles after START%s", c1 - c0, why));
endtask

// CTRL.start while busy is refused (REG_ERR) and changes nothing: the lock comes as without it
task automatic c_start_busy();
  bit ok = 1, got;
  string why = "";
  real t;
  logic [15:0] v;
  defaults();
  por();
  wait_state(ST_SEARCH, 2000.0, got);
  #(300000.0);
  start();
  rd(A_STATUS, v);
  if (!(v & S_REG_ERR) || st_state(v) != ST_SEARCH) begin ok = 0; why = {why, $sformatf(" status %h", v)}; end
  wait_lock(10000.0, got, t);
  if (!got || vco_code != 4'd7) begin ok = 0; why = {why, " no-lock"}; end
  if (lock_ns_200 < 0.0 || t > lock_ns_200 + 1.0 || t < lock_ns_200 - 1.0) begin
    ok = 0; why = {why, $sformatf(" lock %0.1f ns against %0.1f", t, lock_ns_200)};
  end
  result("start_while_running", ok, $sformatf("refused; lock_ns = %0.1f (undisturbed run %0.1f)%s", t,
         lock_ns_200, why));
endtask

// loss of lock after lock: a vint hit; LOL is sticky, the lock comes back
task automatic c_lol();
  bit ok = 1, got;
  string why = "";
  real t, t_hit;
  logic [15:0] v;
  defaults();
  por();
  wait_lock(10000.0, got, t);
  if (!got) begin ok = 0; why = {why, " no-first-lock"}; end
  #(200000.0);
  t_hit = $realtime;
  vint = vint + 0.4;                           // a hit on vint: 112 MHz
  #(3000000.0);
  rd(A_STATUS, v);
  if (!(v & S_LOL) || !err || lock_drops == 0) begin ok = 0; why = {why, " no-LOL"}; end
  wait_lock(10000.0, got, t);
  rd(A_STATUS, v);
  if (!got || !(v & S_LOL)) begin ok = 0; why = {why, " no-relock-or-LOL-lost"}; end
  wr(A_STATUS, S_LOL);
  rd(A_STATUS, v);
  if ((v & S_LOL) || err || !lock) begin ok = 0; why = {why, " not-cleared"}; end
  result("lol_after_lock", ok, $sformatf("lock fell %0.1f ns after the hit; relocked; status %h after the clear%s",
         (t_lock_fall - t_hit) / 1000.0, v, why));
endtask

// NOFB_ERR: a dead VCO gives no fb edges
task automatic c_nofb();
  bit ok = 1, got;
  string why = "";
  logic [15:0] v;
  defaults();
  vco_alive = 0;
  por();
  wait_state(ST_ERROR, 3000.0, got);
  rd(A_STATUS, v);
  if (!got || !(v & S_NOFB) || (v & (S_BAND_ERR | S_LOCK_ERR)) || !err || !hold || lock) begin
    ok = 0; why = {why, " flags"};
  end
  result("nofb_err", ok, $sformatf("status %h%s", v, why));
endtask

// bad writes: refused as a whole, REG_ERR set, no state lost
// up to 8 writes: address i in a[6i +: 6], data i in d[16i +: 16] (packed: both simulators take it)
task automatic bad_writes(input string name, input int n, input logic [47:0] a, input logic [127:0] d,
                          input bit busy_run);
  bit ok = 1, got;
  string why = "";
  logic [15:0] v;
  real t;
  defaults();
  por();
  if (!busy_run) begin
    stop();
  end else begin
    wait_state(ST_SEARCH, 2000.0, got);
  end
  for (int i = 0; i < n; i++) begin
    if (!busy_run) dump(0);
    wr(A_STATUS, S_REG_ERR);                   // clear REG_ERR before each
    rd(A_STATUS, v);
    if (v & S_REG_ERR) begin ok = 0; why = {why, " REG_ERR-not-cleared"}; end
    wr(a[6 * i +: 6], d[16 * i +: 16]);
    rd(A_STATUS, v);
    if (!(v & S_REG_ERR) || !err) begin ok = 0; why = {why, $sformatf(" [%h]<=%h-not-flagged", a[6 * i +: 6], d[16 * i +: 16])}; end
    if (!busy_run) begin
      dump(1);
      if (!same()) begin ok = 0; why = {why, $sformatf(" [%h]<=%h-changed-state", a[6 * i +: 6], d[16 * i +: 16])}; end
    end
  end
  if (busy_run) begin
    wait_lock(10000.0, got, t);
    dump(1);
    if (!got || vco_code != 4'd7 || ilfd_code != row_ilfd(4'd7) || ip_code != exp_ip(3'd2, 4'd7)) begin
      ok = 0; why = {why, " run-disturbed"};
    end
    for (int b = 0; b < 16; b++) if (dump_b[10 + b] != table_reset(4'(b))) begin ok = 0; why = {why, " table-changed"}; end
    if (dump_b[0] != 16'd2 || dump_b[3] != 16'h0114 || dump_b[4] != 16'h0450) begin ok = 0; why = {why, " cfg-changed"}; end
  end
  result(name, ok, $sformatf("%0d writes refused%s", n, why));
endtask

// configuration written after lock: taken, but the running outputs keep the latched row
task automatic c_table_after_lock();
  bit ok = 1, got;
  string why = "";
  real t;
  logic [15:0] v;
  defaults();
  por();
  wait_lock(10000.0, got, t);
  wr(6'h27, 16'h00A3);                          // band 7's row: vco_code 3, ilfd_code 10
  rd(6'h27, v);
  rd(A_STATUS, v);
  if (v & S_REG_ERR) begin ok = 0; why = {why, " refused"}; end
  rd(6'h27, v);
  if (v != 16'h00A3) begin ok = 0; why = {why, " not-written"}; end
  #(1000000.0);
  if (vco_code != 4'd7 || ilfd_code != row_ilfd(4'd7) || !lock || lock_drops != 0) begin
    ok = 0; why = {why, " outputs-moved"};
  end
  result("table_write_after_lock", ok, $sformatf("row 7 read back %h, vco_code %0d, lock %0d%s", v, vco_code, lock, why));
endtask

// W1C: each flag cleared by its own bit only
task automatic c_w1c();
  bit ok = 1, got;
  string why = "";
  logic [15:0] v;
  defaults();
  set_ref_mhz(160.0);                           // BAND_ERR
  por();
  wait_state(ST_ERROR, 12000.0, got);
  wr(A_ID, 16'h1234);                           // REG_ERR
  rd(A_STATUS, v);
  if ((v & 16'h007E) != (S_BAND_ERR | S_REG_ERR)) begin ok = 0; why = {why, $sformatf(" set %h", v)}; end
  wr(A_STATUS, S_REG_ERR);
  rd(A_STATUS, v);
  if ((v & 16'h007E) != S_BAND_ERR || !err) begin ok = 0; why = {why, $sformatf(" after REG_ERR clear %h", v)}; end
  wr(A_STATUS, 16'h0001);                       // bit 0 is read-only: refused
  rd(A_STATUS, v);
  if ((v & 16'h007E) != (S_BAND_ERR | S_REG_ERR)) begin ok = 0; why = {why, $sformatf(" bit0 %h", v)}; end
  wr(A_STATUS, 16'h007E);
  rd(A_STATUS, v);
  if ((v & 16'h007E) != 0 || err) begin ok = 0; why = {why, $sformatf(" all %h", v)}; end
  if (st_state(v) != ST_ERROR || !hold) begin ok = 0; why = {why, " state-lost"}; end
  result("flags_w1c", ok, $sformatf("status %h%s", v, why));
endtask

// STOP turns everything off at once; START runs the whole sequence again
task automatic c_stop_start();
  bit ok = 1, got;
  string why = "";
  real t;
  logic [15:0] v;
  defaults();
  por();
  wait_lock(10000.0, got, t);
  stop();
  rd(A_STATUS, v);
  if (lock || !hold || !pfd_rst || div_rstb || en_bias || en_rf || en_div || en_cp || st_state(v) != ST_IDLE ||
      (v & S_BUSY)) begin
    ok = 0; why = {why, " not-off"};
  end
  clear_monitors();
  start();
  wait_lock(10000.0, got, t);
  if (!got || !model_locked() || c_en_rf - c_en_bias != 60) begin ok = 0; why = {why, " no-relock"}; end
  result("stop_then_start", ok, $sformatf("status after STOP %h%s", v, why));
endtask

// R3: ip_code = clamp(TRIMTAB[ref_code] + ip_adj of the band, 0, 15)
task automatic c_trim();
  bit ok = 1, got;
  string why = "";
  real t;
  logic [15:0] v;
  int ips [3];
  defaults();
  por();
  stop();
  wr(6'h10, 16'd2);                              // TRIMTAB[0] = 2
  wr(6'h12, 16'd7);                              // TRIMTAB[2] = 7
  wr(6'h14, 16'd13);                             // TRIMTAB[4] = 13
  wr(6'h29, (table_reset(9) & 16'h03FF) | 16'h3400);   // band 9, ip_adj = -3
  wr(6'h25, (table_reset(5) & 16'h03FF) | 16'h0C00);   // band 5, ip_adj = +3
  wr(6'h27, (table_reset(7) & 16'h03FF) | 16'h0400);   // band 7, ip_adj = +1
  for (int k = 0; k < 3; k++) begin
    logic [2:0] code = (k == 0) ? 3'd0 : (k == 1) ? 3'd4 : 3'd2;
    set_ref_mhz(k == 0 ? 195.0 : k == 1 ? 205.0 : 200.0);
    if (k > 0) stop();
    wr(A_REF, {13'd0, code});
    start();
    wait_lock(10000.0, got, t);
    rd(A_TRIM, v);
    ips[k] = int'(v);
    if (!got || int'(ip_code) != ips[k]) begin ok = 0; why = {why, " no-lock-or-pin"}; end
  end
  if (ips[0] != 0 || ips[1] != 15 || ips[2] != 8) begin ok = 0; why = {why, " codes"}; end
  result("trim_by_ref_code", ok, $sformatf("ip_code %0d, %0d, %0d (expected 0, 15, 8)%s", ips[0], ips[1], ips[2], why));
endtask


// R20: the search walks the joint table's rows (band index), not the VCO code itself
task automatic c_table_rows();
  bit ok = 1, got;
  string why = "";
  real t;
  logic [15:0] v;
  defaults();
  por();
  stop();
  for (int b = 0; b < 16; b++) begin
    logic [3:0] vc = (b + 2 > 15) ? 4'd15 : 4'(b + 2);
    wr(6'(6'h20 + b), {6'd0, 2'(b), 4'(b), vc});     // vco_code b + 2, ilfd_code b, inj_bias b mod 4
  end
  start();
  wait_lock(10000.0, got, t);
  rd(A_BAND, v);
  if (!got || !model_locked()) begin ok = 0; why = {why, " no-lock"}; end
  if (v != 16'd5 || vco_code != 4'd7 || ilfd_code != 4'd5 || inj_bias != 2'd1) begin
    ok = 0; why = {why, " row"};
  end
  result("table_rows_drive_search", ok, $sformatf("band %0d: vco_code %0d, ilfd_code %0d, inj_bias %0d%s", v, vco_code,
         ilfd_code, inj_bias, why));
endtask


// lock held with a jittery 3.2 GHz clock: +-3 ps on every half period (a random walk of about 10 ps rms
// per reference cycle before the loop corrects it), and samples that resolve either way within 40 ps of
// a change; 8 windows after lock with no LOL
task automatic c_jitter();
  bit ok = 1, got;
  string why = "";
  real t;
  logic [15:0] v;
  int drops;
  defaults();
  jit_ps = 3.0;
  meta_ps = 40.0;
  por();
  wait_lock(10000.0, got, t);
  if (!got || !model_locked()) begin ok = 0; why = {why, " no-lock"}; end
  drops = lock_drops;
  #(2048.0 * tref_ps);
  rd(A_STATUS, v);
  if (lock_drops != drops || !lock || (v & 16'h007E) != 0) begin ok = 0; why = {why, " LOL"}; end
  result("lock_held_with_jitter", ok, $sformatf("lock_ns = %0.1f, status %h after 8 windows, model phase %0.1f ps%s",
         t, v, pfd_err_ps, why));
endtask


// NOFB_ERR after lock: the VCO stops; lock falls within the 32-cycle count, the loop opens
task automatic c_nofb_locked();
  bit ok = 1, got;
  string why = "";
  real t, t_dead;
  logic [15:0] v;
  defaults();
  por();
  wait_lock(10000.0, got, t);
  if (!got) begin ok = 0; why = {why, " no-first-lock"}; end
  #(100000.0);
  t_dead = $realtime;
  vco_alive = 0;
  wait_state(ST_ERROR, 1000.0, got);
  rd(A_STATUS, v);
  if (!got || !(v & S_NOFB) || (v & S_LOL) || lock || !hold || !pfd_rst || en_cp || !err) begin
    ok = 0; why = {why, " flags-or-loop"};
  end
  if (t_lock_fall - t_dead > 40.0 * tref_ps) begin ok = 0; why = {why, " late"}; end
  result("nofb_err_after_lock", ok, $sformatf("lock fell %0.1f ns after the VCO stopped; status %h%s",
         (t_lock_fall - t_dead) / 1000.0, v, why));
endtask

// ------------------------------------------------------------------------------------------------ all
// Design review R23: the divider's preset. At the close the PFD and the divider leave reset on one ref edge
// (R8); the divider, held in state 3, moves nothing at the first clk edge after release (its release
// synchroniser's) and gives its first fb rise at the 16th clk edge after release, through its retiming flop,
// so with tspc_div16's delay from that edge to fb (71 ps at tt, the divider alone from a sine at the ILFD's
// swing; 78 ps with the second try's retiming flop, 339 ps after the 15th through the ring before it) the first fb edge lands
// within one ILFD period of the ref edge 16 clk periods after release. The bench carries fb as j7's edge
// (the 14th) plus fb_dly = two clk periods and the 71 ps.
task automatic c_preset_r23();
  bit ok = 1, got;
  string why = "";
  real t, tclk, delta, t_src, e, e_exp;
  int n;
  defaults();
  fb_dly_ps = 2.0 * 312.5 + 71.0;
  por();
  wait_state(ST_LOCKDET, 20000.0, got);             // the close: pfd_rst falls, div_rstb rises (R8)
  if (!got) begin
    result("preset_r23", 0, "no close within 20 us");
    return;
  end
  t = $realtime;
  while (t_fb_first < 0.0 && $realtime - t < 20000.0) #100.0;
  if (t_fb_first < 0.0 || t_clk_rel.size() < 16) begin
    result("preset_r23", 0, $sformatf("no fb rise after the release (t %0.1f ns, release %0.1f ns, fb %0.1f ns, %0d clk edges)", $realtime / 1000.0, t_div_rel / 1000.0, t_fb_first / 1000.0, t_clk_rel.size()));
    return;
  end
  tclk = t_clk_rel[1] - t_clk_rel[0];
  delta = t_clk_rel[0] - t_div_rel;
  // the clk edge that fb's rise follows: the last one at least the retiming flop's 71 ps before it
  n = 0;
  for (int i = 0; i < t_clk_rel.size(); i++) if (t_clk_rel[i] <= t_fb_first - 71.0 + 1.0) n = i + 1;
  t_src = t_ref_at_rel;                             // the ref edge (at the PFD) of the release
  e = t_fb_first - (t_src + tref_ps);               // against the next ref edge at the PFD (+ = fb late)
  e_exp = t_div_rel + delta + 15.0 * tclk + 71.0 - (t_src + tref_ps);
  if (!(pfd_rst == 1'b0 && div_rstb == 1'b1)) begin ok = 0; why = {why, " not-closed"}; end
  if (n != 16) begin ok = 0; why = {why, $sformatf(" fb-after-%0d-edges", n)}; end
  if (e > tclk || e < -tclk) begin ok = 0; why = {why, " beyond-one-ilfd-period"}; end
  if (e > e_exp + 2.0 || e < e_exp - 2.0) begin
    ok = 0; why = {why, " not-16-edges-plus-delay"};
  end
  result("preset_r23", ok, $sformatf("div_rstb up %0.1f ps after its ref edge, first clk edge %0.1f ps later, fb after %0d clk edges at %0.1f ps from the next ref edge (ILFD period %0.1f ps)%s",
         t_div_rel - t_src, delta, n, e, tclk, why));
endtask

task automatic run_cases();
  c_reset_values();
  c_sequence_r18_r8();
  c_preset_r23();
  lock_at("lock_200mhz", 200.0, 3'd2, 7);
  lock_at("lock_195mhz_ref0", 195.0, 3'd0, 9);
  lock_at("lock_205mhz_ref4", 205.0, 3'd4, 5);
  c_nearer("r6_nearer_band_upper", 0.3, 7);
  c_nearer("r6_nearer_band_lower", 0.7, 8);
  c_end_band("r7_end_band15_at_vlo", 195.0, 3'd0, 15, 6.32e9, 1);
  c_end_band("r7_end_band0_at_vhi", 205.0, 3'd4, 0, 6.48e9, 1);
  c_end_band("r7_beyond_reach_band_err", 195.0, 3'd0, 15, 6.34e9, 0);
  c_oob("r10_ref_100mhz_alias", 100.0, 790, 815);
  c_oob("r10_ref_160mhz", 160.0, 0, 500);
  c_oob("r10_ref_250mhz", 250.0, -500, -1);
  c_lock_err();
  c_case1("rev2_case1_fb250ps_fast", 250.0, 100.0, 1.0 + 1.0 / 250.0);
  c_case1("rev2_case1_fb600ps_fast", 600.0, 150.0, 1.0 + 1.0 / 250.0);
  c_case1("rev2_case1_fb120ps_slow", 120.0, 80.0, 1.0 - 1.0 / 300.0);
  c_case1("rev2_case1_fb1100ps_fast", 1100.0, 100.0, 1.0 + 1.0 / 250.0);
  // the half-rate divider of design review R16: j and fb about 0.4 and 0.5 ns after the clk edge at tt, more at ss_hot
  c_case1("rev2_case1_fb800ps_j450ps_fast", 800.0, 450.0, 1.0 + 1.0 / 250.0);
  c_case3("rev2_case3_pfd_node_lock", 20.0, 4'd0, 1);
  c_case3("rev2_case3_tree_0p8ns_centre0", 800.0, 4'd0, 0);
  c_case3("rev2_case3_tree_0p8ns_centre3", 800.0, 4'd3, 1);
  c_ref_stop_locked();
  c_ref_stop_search();
  c_start_rerun();
  c_start_busy();
  c_lol();
  c_nofb();
  c_nofb_locked();
  bad_writes("bad_write_missing_address", 6, 48'({6'h3F, 6'h30, 6'h1F, 6'h15, 6'h0F, 6'h0A}),
             128'({16'h0001, 16'h1234, 16'h0000, 16'h0003, 16'hFFFF, 16'h0001}), 0);
  bad_writes("bad_write_reserved_bits", 8, 48'({6'h23, 6'h12, A_LOCKCFG, A_SEARCH, A_REF, A_STATUS, A_STATUS, A_CTRL}),
             128'({16'h4043, 16'h0017, 16'h0850, 16'h0414, 16'h0009, 16'h0080, 16'h0001, 16'h0004}), 0);
  bad_writes("bad_write_out_of_range", 6, 48'({A_CTRL, A_LOCKCFG, A_LOCKCFG, A_SEARCH, A_REF, A_REF}),
             128'({16'h0003, 16'h0050, 16'h0150, 16'h0103, 16'h0007, 16'h0005}), 0);
  bad_writes("bad_write_read_only", 5, 48'({A_PHASE, A_MEAS, A_TRIM, A_BAND, A_ID}),
             128'({16'h0000, 16'h0000, 16'h0001, 16'h0003, 16'h0000}), 0);
  bad_writes("bad_write_while_busy", 7, 48'({A_CTRL, 6'h12, A_LOCKCFG, A_SEARCH, A_REF, 6'h27, 6'h28}),
             128'({16'h0001, 16'h0003, 16'h0451, 16'h0120, 16'h0000, 16'h0000, 16'h0000}), 1);
  c_table_after_lock();
  c_w1c();
  c_stop_start();
  c_trim();
  c_table_rows();
  c_jitter();
endtask
