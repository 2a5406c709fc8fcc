// ----------------------------------------------------------------------------
// tb_tune_fll.sv  self-checking testbench of tune_fll
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_tune_fll;

  // ==========================================================================
  // Master model
  // ==========================================================================
  // f_m(code) = K / (R + VT / (code * LSB)), mclk = f_m / 4. K places the lock
  // point at a fractional code, tt at code 127 (50.8 uA). The fast-like
  // corner is K + 40 % (code 60). K - 40 % lies above code 511, so the
  // slow-like corner is K - 25 % (code 420) and K - 40 % is the upper end case.
  localparam int  TARGET      = 230;
  localparam real R_DEGEN     = 910.0;
  localparam real VT          = 25.85e-3;
  localparam real LSB_AMPS    = 0.4e-6;
  localparam real WINDOW_S    = 256 * 8.0e-9;
  localparam real JITTER      = 0.02;       // peak-to-peak, of a half period
  localparam real CODE_DELAY  = 30.0;       // ns, DAC and master settling
  localparam real TT_POINT    = 127.0;
  localparam real FAST_POINT  = 60.0;
  localparam real SLOW_POINT  = 420.0;
  localparam int  POSITIONS   = 8;
  localparam real RANGE_FIRST = 64.0;       // lowest code with steps under 2 counts
  localparam real RANGE_STEP  = 37.3;
  localparam real LOCK_LIMIT  = 60_000.0;   // ns from reset release
  localparam real OBSERVE     = 30_000.0;   // ns after locked
  localparam real QUANT_SLACK = 0.25;       // counts beyond the dead band

  logic       refclk = 1'b0;
  logic       mclk   = 1'b0;
  logic       rstn   = 1'b0;
  logic       tune_auto = 1'b1;
  logic [8:0] code;
  logic       locked;

  tune_fll #(.TARGET(TARGET)) dut (
    .refclk(refclk), .mclk(mclk), .rstn(rstn), .tune_auto(tune_auto),
    .code(code), .locked(locked)
  );

  real        k_master   = 0.0;
  logic       mclk_stuck = 1'b0;
  logic       refclk_run = 1'b1;
  logic [8:0] code_seen  = 9'h100;
  integer     seed       = 20240611;

  function automatic real master_hz(input real k, input real c);
    if (c <= 0.0) return 0.0;
    return k / (R_DEGEN + VT / (LSB_AMPS * c));
  endfunction

  function automatic real count_of(input real k, input real c);
    return master_hz(k, c) / 4.0 * WINDOW_S;
  endfunction

  function automatic real k_for(input real lock_point);
    return TARGET / WINDOW_S * 4.0 * (R_DEGEN + VT / (LSB_AMPS * lock_point));
  endfunction

  function automatic real uniform();
    return ($random(seed) & 32'hffff) / 65536.0;
  endfunction

  always @(code) code_seen <= #(CODE_DELAY) code;

  // mclk holds its level while the master is stopped
  initial forever begin
    real hz, half;
    hz = master_hz(k_master, code_seen) / 4.0;
    if (mclk_stuck || hz < 1.0e3) begin
      #5;
    end else begin
      half = 0.5e9 / hz * (1.0 + JITTER * (uniform() - 0.5));
      #(half) mclk = ~mclk;
    end
  end

  initial forever begin
    #4 if (refclk_run) refclk = ~refclk;
  end

  // ==========================================================================
  // Checks and monitors
  // ==========================================================================
  integer checks   = 0;
  integer failures = 0;
  real    lock_us_max = 0.0;
  real    search_us_max = 0.0;

  task automatic check(input logic ok, input string what);
    checks = checks + 1;
    if (!ok) begin
      failures = failures + 1;
      $display("FAIL at %0.3f us: %s", $realtime / 1000.0, what);
    end
  endtask

  // code moves once the search is over
  logic       watching    = 1'b0;
  integer     jumps       = 0;
  integer     wide_moves  = 0;
  integer     locked_drops = 0;
  logic       lock_held   = 1'b0;
  logic [8:0] last_code   = 9'h100;

  always @(code) begin
    if (watching && !dut.searching && dut.ref_reset_n) begin
      if ((code > last_code ? code - last_code : last_code - code) > 1) jumps = jumps + 1;
      if (lock_held && (count_of(k_master, code) > TARGET + 1 + 1 + QUANT_SLACK ||
                        count_of(k_master, code) < TARGET - 1 - 1 - QUANT_SLACK))
        wide_moves = wide_moves + 1;
    end
    last_code = code;
  end

  always @(negedge locked) if (lock_held) locked_drops = locked_drops + 1;

  function automatic int best_code(input real k);
    int  best;
    real error, least;
    best  = 0;
    least = 1.0e9;
    for (int c = 0; c < 512; c++) begin
      error = count_of(k, c) - TARGET;
      if (error < 0) error = -error;
      if (error < least) begin
        least = error;
        best  = c;
      end
    end
    return best;
  endfunction

  // ==========================================================================
  // Sequences
  // ==========================================================================
  real release_ns;

  task automatic apply_reset();
    rstn = 1'b0;
    #(200.0 + 8.0 * uniform());
    check(code === 9'h100 && locked === 1'b0, "code 256 and locked low in reset");
    rstn = 1'b1;
    release_ns = $realtime;
  endtask

  task automatic wait_locked(output logic ok);
    ok = 1'b0;
    while (!ok && $realtime - release_ns < LOCK_LIMIT) begin
      #10;
      if (locked === 1'b1) ok = 1'b1;
    end
  endtask

  task automatic wait_search(output real search_us);
    while (dut.searching && $realtime - release_ns < LOCK_LIMIT) #10;
    search_us = ($realtime - release_ns) / 1000.0;
  endtask

  // relock after a reset or a tune_auto rise, then hold
  task automatic expect_lock(input string label);
    logic ok;
    real  lock_us, search_us, final_count;
    int   best, distance;

    best = best_code(k_master);
    wait_search(search_us);
    wait_locked(ok);
    lock_us = ($realtime - release_ns) / 1000.0;
    check(ok, {label, ": locked rises"});
    if (!ok) return;
    if (lock_us > lock_us_max) lock_us_max = lock_us;
    if (search_us > search_us_max) search_us_max = search_us;

    watching     = 1'b1;
    lock_held    = 1'b1;
    jumps        = 0;
    wide_moves   = 0;
    locked_drops = 0;
    #(OBSERVE);
    watching  = 1'b0;
    lock_held = 1'b0;

    final_count = count_of(k_master, code);
    distance    = code > best ? code - best : best - code;
    check(distance <= 1 || (final_count <= TARGET + 1 + QUANT_SLACK &&
                            final_count >= TARGET - 1 - QUANT_SLACK),
          $sformatf("%s: code %0d against best %0d (count %0.2f)", label, code, best, final_count));
    check(jumps == 0, {label, ": code moves one step at a time"});
    check(wide_moves == 0, {label, ": no move outside the dead band after lock"});
    check(locked_drops == 0 && locked === 1'b1, {label, ": locked held"});
    $display("lock %-18s best %3d  code %3d  search %6.2f us  locked %6.2f us",
             label, best, code, search_us, lock_us);
  endtask

  task automatic lock_case(input real lock_point, input string label);
    k_master = k_for(lock_point);
    #(100.0 * uniform());
    apply_reset();
    expect_lock($sformatf("%s %0.3f", label, lock_point));
  endtask

  // ==========================================================================
  // Cases
  // ==========================================================================
  initial begin
    logic ok;
    real  search_us;

    // (a) lock over one code step at three corners
    for (int i = 0; i < POSITIONS; i++) lock_case(TT_POINT   + real'(i) / POSITIONS, "tt");
    for (int i = 0; i < POSITIONS; i++) lock_case(FAST_POINT + real'(i) / POSITIONS, "fast");
    for (int i = 0; i < POSITIONS; i++) lock_case(SLOW_POINT + real'(i) / POSITIONS, "slow");
    for (int i = 0; i < 12; i++) lock_case(RANGE_FIRST + RANGE_STEP * i, "range");

    // (b) reset while running
    k_master = k_for(TT_POINT + 0.4);
    apply_reset();
    #(5_300.0);
    apply_reset();
    expect_lock("reset mid-search");
    #(1_234.0);
    apply_reset();
    expect_lock("reset after lock");

    // (c) tune_auto falling and rising
    tune_auto = 1'b0;
    #(20.0);
    check(code === 9'h100 && locked === 1'b0, "tune_auto low: reset at once");
    k_master = k_for(FAST_POINT + 0.3);
    ok       = 1'b1;
    repeat (500) begin
      #(10.0);
      if (code !== 9'h100 || locked !== 1'b0) ok = 1'b0;
    end
    check(ok && dut.state == 0, "tune_auto low: held in reset");
    tune_auto  = 1'b1;
    release_ns = $realtime;
    expect_lock("tune_auto rise");

    // (d) silent master
    mclk_stuck = 1'b1;
    k_master   = k_for(TT_POINT);
    apply_reset();
    ok = 1'b1;
    repeat (4000) begin
      #(10.0);
      if (locked !== 1'b0) ok = 1'b0;
    end
    check(ok, "silent master: locked stays low");
    check(code === 9'd511, $sformatf("silent master: code saturates at 511 (%0d)", code));
    // twenty more windows, or the time-out ends the run
    watching = 1'b1;
    jumps    = 0;
    repeat (20) @(posedge dut.gate);
    watching = 1'b0;
    check(code === 9'd511 && jumps == 0, "silent master: code holds 511 without wrapping");
    check(locked === 1'b0, "silent master: locked low");
    mclk_stuck = 1'b0;

    // (e) refclk stopped after lock
    k_master = k_for(TT_POINT + 0.7);
    apply_reset();
    wait_locked(ok);
    check(ok, "watchdog: locked before refclk stops");
    #(3_000.0);
    refclk_run = 1'b0;
    #(1_000.0);
    check(locked === 1'b0, "watchdog: locked falls within 1 us of refclk stopping");
    #(4_000.0);
    check(locked === 1'b0 && code !== 9'bx, "watchdog: locked stays low while refclk is stopped");
    refclk_run = 1'b1;
    release_ns = $realtime;
    expect_lock("refclk restarted");

    // (f) both code ends
    k_master = k_for(TT_POINT) * 0.6;
    apply_reset();
    wait_search(search_us);
    #(20_000.0);
    watching = 1'b1;
    jumps    = 0;
    ok       = 1'b1;
    repeat (2000) begin
      #(10.0);
      if (locked !== 1'b0 || code !== 9'd511) ok = 1'b0;
    end
    watching = 1'b0;
    check(ok && jumps == 0, $sformatf("upper end: code saturates at 511 (%0d), locked low", code));

    k_master = k_for(0.5);
    apply_reset();
    wait_search(search_us);
    #(20_000.0);
    watching = 1'b1;
    jumps    = 0;
    ok       = 1'b1;
    repeat (4000) begin
      #(10.0);
      if (locked !== 1'b0 || code > 9'd1) ok = 1'b0;
    end
    watching = 1'b0;
    check(ok && jumps == 0, $sformatf("lower end: code rests at 0 or 1 (%0d), locked low", code));

    // figures
    $display("fll_checks = %0d", checks);
    $display("fll_failures = %0d", failures);
    $display("fll_lock_us_max = %0.3f", lock_us_max);
    $display("fll_search_us_max = %0.3f", search_us_max);
    if (failures != 0) $fatal(1, "%0d of %0d checks failed", failures, checks);
    $finish;
  end

  initial begin
    #(5_000_000.0);
    $fatal(1, "time-out at %0.1f us", $realtime / 1000.0);
  end

endmodule
