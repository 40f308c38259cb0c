// Self-checking bench of the tuning logic against a behavioural replica.
`timescale 1ns / 1ps

module faiqua_tune_tb;

  localparam real CLK_PERIOD_NS = 50.0;
  localparam int WAIT_CYCLES = 128;
  localparam int PERIODS = 32;
  localparam int TIMEOUT = 512;
  localparam int COUNT_MAX = 511;       // half cycles
  localparam int CODE_MAX = 31;
  localparam int SYNC_CYCLES = 2;       // from a sampled rising-edge decision to the logic's action
  localparam int BEST = 12;
  localparam int SEARCH_LIMIT = 20000;  // cycles, beyond a full-range search
  localparam real STEP = 0.026;
  localparam int SHIFTED = 16;          // best code after the replica moves, in the power-down cases

  logic       clk = 1'b0;
  bit         clock_run = 1'b1;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic       pd = 1'b0;
  logic [4:0] code_init = 5'd16;
  logic       cmp;
  logic       cmp_fall;
  logic [4:0] code;
  logic       locked;
  logic       replica_en;

  // A stopped clock stops low and resumes on the same grid.
  always #(CLK_PERIOD_NS / 2) if (clock_run || clk) clk = ~clk;

  faiqua_tune dut (
    .clk        (clk),
    .rst_n      (rst_n),
    .start      (start),
    .pd         (pd),
    .cmp        (cmp),
    .cmp_fall   (cmp_fall),
    .code_init  (code_init),
    .code       (code),
    .locked     (locked),
    .replica_en (replica_en)
  );

  faiqua_replica_model replica (
    .clk      (clk),
    .enable   (replica_en),
    .code     (code),
    .cmp      (cmp),
    .cmp_fall (cmp_fall)
  );

  // TARGET is read from the RTL, where it is set from simulation.
  int target = dut.TARGET;

  int failures = 0;

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL %s at %0t", what, $realtime);
    end
  endtask

  // WINDOW MONITOR
  // Every code change must follow a comparator edge within a few cycles (the
  // synchroniser latency) and at least 33 edges after the window opened. The
  // edges are those of either comparator's latest decision. An edge that rose
  // within SYNC_CYCLES of the change is left for the next window, because a
  // fast replica can rise again before the code moves.
  bit         tracking = 1'b0;
  realtime    settle_end_ns = 0;
  realtime    last_cmp_rise_ns = 0;
  realtime    window_rises[$];
  int         code_changes = 0;
  int         step_backs = 0;
  int         direction = 0;
  int         stop_after_changes = -1;
  logic [4:0] last_code = 5'd0;

  always @(posedge replica.decision) begin
    last_cmp_rise_ns = $realtime;
    if (tracking && $realtime >= settle_end_ns) window_rises.push_back($realtime);
  end

  always @(code) begin
    if (tracking && rst_n && !pd) begin
      int step;
      int edges;
      step = int'(code) - int'(last_code);
      edges = 0;
      while (window_rises.size() > 0 && window_rises[0] < $realtime - SYNC_CYCLES * CLK_PERIOD_NS) begin
        window_rises.delete(0);
        edges++;
      end
      check($realtime - last_cmp_rise_ns <= 4 * CLK_PERIOD_NS,
            $sformatf("code %0d -> %0d away from a window end", last_code, code));
      check(edges >= PERIODS + 1,
            $sformatf("code %0d -> %0d after %0d comparator edges", last_code, code, edges));
      check(step == 1 || step == -1, $sformatf("code %0d -> %0d is not one step", last_code, code));
      if (direction != 0 && step == -direction) step_backs++;
      direction = step;
      code_changes++;
      if (code_changes == stop_after_changes) replica.stop();
    end
    last_code = code;
  end

  // REFERENCE MODEL
  // The bench samples cmp and cmp_fall on the same clock edges as the logic
  // and applies the lock rule to its own windows, counted in half cycles. The
  // decisions of one clock period are taken in order on the falling edge. The
  // first window opens on the first rising edge that reaches the logic after
  // its wait of WAIT_CYCLES from replica_en, and each later window on the next
  // edge after the last one counted. Every output is compared on every cycle
  // of a search, so a decision that comes early, late or wrong fails once for
  // that search.
  int         cycle = 0;
  bit         rising_sampled = 1'b0;
  bit         falling_sampled = 1'b0;
  bit         enable_sampled = 1'b0;
  bit         following = 1'b0;   // a search is being compared
  bit         reading = 1'b0;     // windows are still being counted
  bit         mismatch = 1'b0;
  int         open_cycle;
  int         action_cycle;
  int         quiet;
  int         window_edges;
  int         window_first;
  int         reference_windows;
  int         reference_counts[$];
  int         previous_error;
  logic [4:0] previous_code;
  logic [4:0] expect_code;
  bit         expect_locked;
  bit         expect_enable;
  logic [4:0] next_code;
  bit         next_locked;
  bit         next_enable;

  // Branches of the rule that the cases must reach
  int cover_first_exact = 0;
  int cover_first_near = 0;
  int cover_later_near = 0;
  int cover_step_back = 0;
  int cover_keep_present = 0;
  int cover_end_low = 0;
  int cover_end_high = 0;
  int cover_saturated = 0;
  int cover_timeout = 0;
  int cover_rounded_down = 0;
  int cover_rounded_up = 0;

  function automatic int magnitude(input int value);
    return value < 0 ? -value : value;
  endfunction

  task automatic decide(input int halves);
    int  count;
    int  error;
    bit  outward;
    bit  lock;
    real expected;
    logic [4:0] lock_code;

    count = halves > COUNT_MAX ? COUNT_MAX : halves;
    error = count - target;
    outward = (error > 0 && expect_code == 0) || (error < 0 && expect_code == CODE_MAX);
    lock_code = expect_code;
    reference_counts.push_back(count);

    // The first period of a window can start under the previous code, so
    // the count may sit a little over one count from the model's value.
    expected = replica.true_count(expect_code);
    if (halves > COUNT_MAX) begin
      cover_saturated++;
    end else begin
      check(abs_real(count - expected) < 1.1,
            $sformatf("reference count %0d at code %0d where the model gives %.2f", count, expect_code, expected));
      if (count < expected) cover_rounded_down++;
      if (count > expected) cover_rounded_up++;
    end

    if (reference_windows == 0) begin
      lock = error == 0 || outward;
      if (error == 0) cover_first_exact++;
      if (magnitude(error) == 1) cover_first_near++;
    end else if (magnitude(error) <= 1) begin
      lock = 1'b1;
      if (magnitude(error) == 1) cover_later_near++;
    end else if ((error > 0) != (previous_error > 0)) begin
      lock = 1'b1;
      if (magnitude(previous_error) < magnitude(error)) begin
        lock_code = previous_code;
        cover_step_back++;
      end else begin
        cover_keep_present++;
      end
    end else begin
      lock = outward;
    end
    if (lock && outward && lock_code == 0) cover_end_low++;
    if (lock && outward && lock_code == CODE_MAX) cover_end_high++;

    previous_error = error;
    previous_code  = expect_code;
    reference_windows++;
    next_code    = lock ? lock_code : (error > 0 ? expect_code - 5'd1 : expect_code + 5'd1);
    next_locked  = lock;
    next_enable  = !lock;
    action_cycle = cycle + SYNC_CYCLES;
    reading      = !lock;
  endtask

  task automatic time_out();
    cover_timeout++;
    next_code    = expect_code;
    next_locked  = 1'b0;
    next_enable  = 1'b0;
    action_cycle = cycle + SYNC_CYCLES;
    reading      = 1'b0;
  endtask

  // Outputs are read before the logic updates them on this edge, so they show
  // what was expected after the edge before.
  always @(posedge clk) begin
    cycle++;
    rising_sampled = cmp;

    if (!rst_n || !tracking || pd) begin
      following = 1'b0;
    end else if (replica_en && !enable_sampled) begin
      following         = 1'b1;
      reading           = 1'b1;
      mismatch          = 1'b0;
      open_cycle        = cycle + WAIT_CYCLES - SYNC_CYCLES;
      action_cycle      = -1;
      quiet             = 0;
      window_edges      = 0;
      reference_windows = 0;
      reference_counts.delete();
      expect_code       = code;
      expect_locked     = 1'b0;
      expect_enable     = 1'b1;
    end else if (following) begin
      if (!mismatch && (code !== expect_code || locked !== expect_locked || replica_en !== expect_enable)) begin
        string counts;
        mismatch = 1'b1;
        counts = "";
        foreach (reference_counts[i]) counts = {counts, $sformatf(" %0d", reference_counts[i])};
        check(1'b0, $sformatf("code %0d locked %b replica_en %b where the reference has %0d %b %b (counts%s)",
                              code, locked, replica_en, expect_code, expect_locked, expect_enable, counts));
      end

      if (cycle == action_cycle) begin
        expect_code   = next_code;
        expect_locked = next_locked;
        expect_enable = next_enable;
      end
    end
    enable_sampled = replica_en;
  end

  always @(negedge clk) begin
    bit rise_even;
    bit rise_odd;

    rise_even = rising_sampled && !falling_sampled;
    rise_odd  = cmp_fall && !rising_sampled;
    falling_sampled = cmp_fall;

    if (following && reading && cycle >= open_cycle) begin
      if (rise_even || rise_odd) begin
        quiet = 0;
        if (window_edges == 0) window_first = 2 * cycle + rise_odd;
        window_edges++;
        if (window_edges == PERIODS + 1) begin
          decide(2 * cycle + rise_odd - window_first);
          window_edges = 0;
        end
      end else begin
        quiet++;
        if (quiet == TIMEOUT) time_out();
      end
    end
  end

  // SEARCH
  int         windows;
  bit         ended;
  realtime    start_ns;
  realtime    end_ns;

  task automatic reset_to(input logic [4:0] value);
    tracking  = 1'b0;
    rst_n     = 1'b0;
    code_init = value;
    repeat (3) @(posedge clk);
    #7 rst_n = 1'b1;
    repeat (4) @(posedge clk);
    check(code == value && !locked && !replica_en, $sformatf("reset to code %0d", value));
  endtask

  // The window monitor and the reference model follow a search from now
  task automatic arm_monitor(input bit follows);
    start_ns      = $realtime;
    settle_end_ns = start_ns + WAIT_CYCLES * CLK_PERIOD_NS;
    window_rises.delete();
    code_changes  = 0;
    step_backs    = 0;
    direction     = 0;
    last_code     = code;
    tracking      = follows;
  endtask

  task automatic begin_search();
    #3;
    arm_monitor(1'b1);
    start = 1'b1;
    repeat (4) @(posedge clk);
    #1 check(replica_en && !locked, "replica enabled and locked cleared by start");
    repeat (2) @(posedge clk);
    start = 1'b0;
  endtask

  task automatic finish_search();
    int         cycles;
    logic [4:0] held_code;
    logic       held_locked;

    cycles = 0;
    while (replica_en && cycles < SEARCH_LIMIT) begin
      @(posedge clk);
      cycles++;
    end
    #1;
    ended   = !replica_en;
    end_ns  = $realtime;
    windows = reference_windows;
    check(ended, "search ended");
    check(following && !reading, "search ended where the reference did");

    // Outputs hold with the replica off until the next start.
    held_code   = code;
    held_locked = locked;
    repeat (200) begin
      @(posedge clk);
      #1 check(code == held_code && locked == held_locked && !replica_en, "outputs hold after the search");
    end
    tracking = 1'b0;
  endtask

  task automatic search(input logic [4:0] from);
    reset_to(from);
    begin_search();
    finish_search();
  endtask

  // Frequency scale that puts the count of one code at a given value.
  function automatic real scale_for(input real count, input int at, input real step);
    return 64.0 * replica.PERIOD_AT_ZERO_NS * (1.0 + step * at) / CLK_PERIOD_NS / count;
  endfunction

  function automatic real count_error(input int at);
    return replica.true_count(at) - target;
  endfunction

  function automatic real abs_real(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // Counts between the best code and the next, at the STEP of the cases
  function automatic real counts_per_code();
    return target * STEP / (1.0 + STEP * BEST);
  endfunction


  // POWER-DOWN
  // pd is raised and released 3 ns after a clock edge, and the logic acts on
  // the third edge after it, two for the synchroniser and one for the state.
  task automatic power_down();
    #3 pd = 1'b1;
    repeat (SYNC_CYCLES + 1) @(posedge clk);
    #1;
  endtask

  task automatic hold_down(input int cycles, input logic [4:0] held_code, input bit held_locked,
                           input string what);
    int bad;
    bad = 0;
    repeat (cycles) begin
      @(posedge clk);
      #1 if (code !== held_code || locked !== held_locked || replica_en !== 1'b0) bad++;
    end
    check(bad == 0, $sformatf("%s: %0d of %0d cycles left code %0d locked %0b with the replica off, now %0d %b %b",
                              what, bad, cycles, held_code, held_locked, code, locked, replica_en));
  endtask

  // Outputs with the clock stopped, checked every 100 ns
  task automatic hold_stopped(input realtime span_ns, input logic [4:0] held_code, input bit held_locked,
                              input string what);
    int bad;
    bad = 0;
    repeat (int'(span_ns / 100.0)) begin
      #100 if (code !== held_code || locked !== held_locked || replica_en !== 1'b0 || clk !== 1'b0) bad++;
    end
    check(bad == 0, $sformatf("%s: outputs moved with the clock stopped, now code %0d locked %b replica_en %b",
                              what, code, locked, replica_en));
  endtask

  task automatic release_down();
    #3 pd = 1'b0;
  endtask

  // The window monitor and the reference model are armed for the search that
  // the release may begin, before the clock edges that take it.
  task automatic expect_restart(input bit follows, input string what);
    arm_monitor(follows);
    repeat (SYNC_CYCLES + 2) @(posedge clk);
    #1 check(replica_en == follows && !(follows && locked),
             $sformatf("%s: replica_en %b locked %b after the release", what, replica_en, locked));
  endtask

  // A lock on BEST, then a replica whose best code is SHIFTED, and a search
  // towards it that has made a number of steps and run on for some cycles.
  task automatic search_under_way(input int steps, input int cycles);
    replica.configure(scale_for(target + 0.2, BEST, STEP), 0.0, STEP, 1'b1);
    search(5'(BEST + 1));
    check(locked && code == BEST, "lock before the power-down");
    replica.configure(scale_for(target + 0.2, SHIFTED, STEP), 0.0, STEP, 1'b1);
    begin_search();
    wait (code_changes == steps);
    repeat (cycles) @(posedge clk);
    #1 check(replica_en && !locked && code == BEST + steps,
             $sformatf("search under way: replica_en %b locked %b code %0d", replica_en, locked, code));
  endtask

  task automatic relock_check(input logic [4:0] expected, input int expected_windows, input string what);
    finish_search();
    check(locked && code == expected && windows == expected_windows,
          $sformatf("%s: locked %0b code %0d windows %0d where %0d in %0d windows", what, locked, code,
                    windows, expected, expected_windows));
  endtask

  // A search under way, held in pd for the given cycles, then released to
  // search again from the code at its start
  task automatic pd_during_search(input int steps, input int cycles, input int hold, input string what);
    search_under_way(steps, cycles);
    power_down();
    hold_down(hold, BEST, 1'b1, what);
    release_down();
    expect_restart(1'b1, what);
    relock_check(SHIFTED, SHIFTED - BEST + 1, {"release after ", what});
  endtask

  // CASES
  real offsets[3] = '{-0.45, 0.2, 0.45};
  real fractions[4] = '{-0.35, -0.2, 0.2, 0.35};  // of a step, count above target
  int  sweep_step_backs;
  real coarse_step;

  initial begin
    $timeformat(-9, 1, " ns", 0);

    // Start one code away: one step, lock in the second window
    foreach (offsets[i])
      for (int side = -1; side <= 1; side += 2)
        for (int k = 0; k < 8; k++) begin
          replica.configure(scale_for(target + offsets[i], BEST, STEP), k / 8.0, STEP, 1'b1);
          search(5'(BEST + side));
          check(locked && code == BEST && windows == 2 && code_changes == 1,
                $sformatf("from %0d, count %.2f, phase %0d/8: locked %0b code %0d windows %0d",
                          BEST + side, target + offsets[i], k, locked, code, windows));
        end

    // Start on the best code: lock on it within two windows
    foreach (offsets[i])
      for (int k = 0; k < 8; k++) begin
        replica.configure(scale_for(target + offsets[i], BEST, STEP), k / 8.0, STEP, 1'b1);
        search(5'(BEST));
        check(locked && windows <= 2 && code == BEST,
              $sformatf("from the best code, count %.2f, phase %0d/8: locked %0b code %0d windows %0d",
                        target + offsets[i], k, locked, code, windows));
      end

    // Needed code up to 0.35 of a step from the best code: the search ends on
    // the best code from either side
    foreach (fractions[i])
      for (int k = 0; k < 4; k++) begin
        replica.configure(scale_for(target + fractions[i] * counts_per_code(), BEST, STEP),
                          k / 4.0, STEP, 1'b1);
        search(5'(BEST - 2));
        check(locked && code == BEST,
              $sformatf("needed %.2f from %0d, phase %0d/4: locked %0b code %0d windows %0d",
                        BEST - fractions[i], BEST - 2, k, locked, code, windows));
        search(5'(BEST + 2));
        check(locked && code == BEST,
              $sformatf("needed %.2f from %0d, phase %0d/4: locked %0b code %0d windows %0d",
                        BEST - fractions[i], BEST + 2, k, locked, code, windows));
      end

    // A count one and a half off never locks in the first window
    for (int k = 0; k < 8; k++) begin
      replica.configure(scale_for(target + 1.5, BEST, STEP), k / 8.0, STEP, 1'b1);
      search(5'(BEST));
      check(locked && windows == 2 && code_changes >= 1,
            $sformatf("count %.2f, phase %0d/8: locked %0b code %0d windows %0d",
                      target + 1.5, k, locked, code, windows));
    end
    for (int k = 0; k < 8; k++) begin
      replica.configure(scale_for(target - 1.5, BEST, STEP), k / 8.0, STEP, 1'b1);
      search(5'(BEST));
      check(locked && windows == 2 && code_changes >= 1,
            $sformatf("count %.2f, phase %0d/8: locked %0b code %0d windows %0d",
                      target - 1.5, k, locked, code, windows));
    end

    // Full range from either end
    for (int k = 0; k < 3; k++) begin
      replica.configure(scale_for(target + 0.2, BEST, STEP), k / 3.0, STEP, 1'b1);
      search(5'd0);
      check(locked && code == BEST && windows == BEST + 1,
            $sformatf("from 0, phase %0d/3: locked %0b code %0d windows %0d", k, locked, code, windows));
      search(5'd31);
      check(locked && code == BEST && windows == 31 - BEST + 1,
            $sformatf("from 31, phase %0d/3: locked %0b code %0d windows %0d", k, locked, code, windows));
    end

    // Fastest and slowest replica over the corners: 132 counts at code 0 and 426 at code 31
    for (int k = 0; k < 3; k++) begin
      replica.configure(scale_for(132.0, 0, STEP), k / 3.0, STEP, 1'b1);
      search(5'd0);
      check(locked,
            $sformatf("fastest replica from 0, phase %0d/3: locked %0b code %0d windows %0d", k, locked, code, windows));
      replica.configure(scale_for(426.0, CODE_MAX, STEP), k / 3.0, STEP, 1'b1);
      search(5'(CODE_MAX));
      check(locked,
            $sformatf("slowest replica from 31, phase %0d/3: locked %0b code %0d windows %0d", k, locked, code, windows));
    end

    // Best code beyond the range: lock on the end code
    replica.configure(scale_for(1.1 * target, 0, STEP), 0.3, STEP, 1'b1);
    search(5'd3);
    check(locked && code == 0 && windows == 4,
          $sformatf("slow replica from 3: locked %0b code %0d windows %0d", locked, code, windows));
    search(5'd0);
    check(locked && code == 0 && windows == 1 && code_changes == 0,
          $sformatf("slow replica from 0: locked %0b code %0d windows %0d", locked, code, windows));
    replica.configure(scale_for(0.9 * target, CODE_MAX, STEP), 0.3, STEP, 1'b1);
    search(5'd28);
    check(locked && code == 31 && windows == 4,
          $sformatf("fast replica from 28: locked %0b code %0d windows %0d", locked, code, windows));
    search(5'd31);
    check(locked && code == 31 && windows == 1 && code_changes == 0,
          $sformatf("fast replica from 31: locked %0b code %0d windows %0d", locked, code, windows));

    // A replica slow enough to saturate the counter still steps down
    // A wrapping counter would read 600 as 88, which is under any target in
    // the counter's working range, and step up instead.
    replica.configure(scale_for(600.0, 0, STEP), 0.3, STEP, 1'b1);
    search(5'd2);
    check(locked && code == 0 && windows == 3,
          $sformatf("very slow replica from 2: locked %0b code %0d windows %0d", locked, code, windows));

    // Overshoot on a coarse bank: the code with the smaller error is kept
    // The coarse bank moves the count by ten per code at the best code.
    coarse_step = 10.0 / (target - 10.0 * BEST);
    sweep_step_backs = 0;
    for (int k = 0; k < 8; k++) begin
      replica.configure(scale_for(target - 3.2, BEST, coarse_step), k / 8.0, coarse_step, 1'b1);
      search(5'(BEST - 1));
      sweep_step_backs += step_backs;
      check(locked && code == BEST && windows <= 3,
            $sformatf("coarse bank from below, phase %0d/8: locked %0b code %0d windows %0d", k, locked, code, windows));
      search(5'(BEST + 2));
      check(locked && code == BEST && windows <= 3,
            $sformatf("coarse bank from above, phase %0d/8: locked %0b code %0d windows %0d", k, locked, code, windows));
    end
    check(sweep_step_backs > 0, "no overshoot stepped back in the coarse bank sweep");

    // A second start clears locked and searches again from the present code
    replica.configure(scale_for(target + 0.2, BEST, STEP), 0.0, STEP, 1'b1);
    search(5'(BEST + 1));
    check(locked && code == BEST, "first search before the restart");
    // The restart locks at once only if its first window reads exactly the
    // target, which depends on the phase, so a second window is allowed.
    begin_search();
    finish_search();
    check(locked && code == BEST && windows <= 2,
          $sformatf("restart on the locked code: locked %0b code %0d windows %0d", locked, code, windows));

    // No replica edges: time-out with locked low
    replica.configure(1.0, 0.0, STEP, 1'b0);
    search(5'd9);
    check(!locked && code == 9, $sformatf("dead replica: locked %0b code %0d", locked, code));
    check(end_ns - start_ns >= (WAIT_CYCLES + TIMEOUT) * CLK_PERIOD_NS
          && end_ns - start_ns <= (WAIT_CYCLES + TIMEOUT + 5) * CLK_PERIOD_NS,
          $sformatf("dead replica ended after %.0f cycles", (end_ns - start_ns) / CLK_PERIOD_NS));

    // Replica stops after the first step: time-out on the stepped code
    replica.configure(scale_for(target + 0.2, BEST, STEP), 0.0, STEP, 1'b1);
    stop_after_changes = 1;
    search(5'd5);
    stop_after_changes = -1;
    check(!locked && code == 6, $sformatf("replica lost mid-search: locked %0b code %0d", locked, code));
    check(end_ns - last_cmp_rise_ns >= TIMEOUT * CLK_PERIOD_NS
          && end_ns - last_cmp_rise_ns <= (TIMEOUT + 5) * CLK_PERIOD_NS,
          $sformatf("replica lost mid-search ended %.0f cycles after its last edge",
                    (end_ns - last_cmp_rise_ns) / CLK_PERIOD_NS));

    // Comparator edges just inside and just outside the time-out
    replica.configure(scale_for(64.0 * (TIMEOUT - 7), 0, STEP), 0.6, STEP, 1'b1);
    search(5'd0);
    check(locked && code == 0 && windows == 1,
          $sformatf("edges %0d cycles apart: locked %0b code %0d windows %0d", TIMEOUT - 7, locked, code, windows));
    replica.configure(scale_for(64.0 * (TIMEOUT + 8), 0, STEP), 0.6, STEP, 1'b1);
    search(5'd0);
    check(!locked && code == 0 && windows == 0,
          $sformatf("edges %0d cycles apart: locked %0b code %0d windows %0d", TIMEOUT + 8, locked, code, windows));

    // Power-down during a search, shorter and longer than the time-out: the
    // code and locked go back to the search's start, and the release begins
    // the search again
    pd_during_search(2, 100, 200, "200 cycles of pd during a search");
    pd_during_search(2, 100, TIMEOUT + 488, "1000 cycles of pd during a search");
    pd_during_search(0, 50, 200, "pd in the settling wait");

    // Reference clock stopped during power-down, released while stopped and
    // after it runs again
    search_under_way(2, 100);
    power_down();
    hold_down(20, BEST, 1'b1, "pd before the clock stops");
    clock_run = 1'b0;
    hold_stopped(20000, BEST, 1'b1, "pd with the clock stopped");
    release_down();
    hold_stopped(20000, BEST, 1'b1, "pd released with the clock stopped");
    clock_run = 1'b1;
    expect_restart(1'b1, "clock back after the release");
    relock_check(SHIFTED, SHIFTED - BEST + 1, "clock back after the release");

    search_under_way(2, 100);
    power_down();
    clock_run = 1'b0;
    hold_stopped(20000, BEST, 1'b1, "pd with the clock stopped");
    clock_run = 1'b1;
    hold_down(100, BEST, 1'b1, "pd with the clock back");
    release_down();
    expect_restart(1'b1, "release after the clock is back");
    relock_check(SHIFTED, SHIFTED - BEST + 1, "release after the clock is back");

    // Power-down with no search under way: a locked code needs no new search,
    // while a time-out with no lock since reset is searched again
    replica.configure(scale_for(target + 0.2, BEST, STEP), 0.0, STEP, 1'b1);
    search(5'(BEST + 1));
    power_down();
    hold_down(100, BEST, 1'b1, "pd after a lock");
    release_down();
    expect_restart(1'b0, "release after a lock");
    hold_down(TIMEOUT + 100, BEST, 1'b1, "release after a lock");

    replica.configure(1.0, 0.0, STEP, 1'b0);
    search(5'd9);
    check(!locked && code == 9, "time-out before the power-down");
    replica.configure(scale_for(target + 0.2, BEST, STEP), 0.0, STEP, 1'b1);
    power_down();
    hold_down(100, 5'd9, 1'b0, "pd after a time-out");
    release_down();
    expect_restart(1'b1, "release after a time-out with no lock since reset");
    relock_check(BEST, BEST - 9 + 1, "release after a time-out with no lock since reset");

    // A time-out after a lock leaves no search due
    replica.configure(1.0, 0.0, STEP, 1'b0);
    begin_search();
    finish_search();
    check(!locked && code == BEST, "time-out after a lock");
    replica.configure(scale_for(target + 0.2, BEST, STEP), 0.0, STEP, 1'b1);
    power_down();
    hold_down(100, BEST, 1'b0, "pd after a time-out that followed a lock");
    release_down();
    expect_restart(1'b0, "release after a time-out that followed a lock");
    hold_down(TIMEOUT + 100, BEST, 1'b0, "release after a time-out that followed a lock");

    // Reset during power-down: code_init with locked low and the replica off
    // until the release, which begins a search from code_init
    replica.configure(scale_for(target + 0.2, BEST, STEP), 0.0, STEP, 1'b1);
    search(5'(BEST + 1));
    power_down();
    rst_n     = 1'b0;
    code_init = 5'd5;
    repeat (3) @(posedge clk);
    #1 check(code == 5 && !locked && !replica_en, "reset during pd");
    #6 rst_n = 1'b1;
    hold_down(TIMEOUT + 100, 5'd5, 1'b0, "pd after a reset");
    release_down();
    expect_restart(1'b1, "release after a reset during pd");
    relock_check(BEST, BEST - 5 + 1, "release after a reset during pd");

    // pd and start both held through reset: the start waits for the release
    tracking  = 1'b0;
    rst_n     = 1'b0;
    code_init = 5'd20;
    #3 pd     = 1'b1;
    start     = 1'b1;
    repeat (3) @(posedge clk);
    #7 rst_n = 1'b1;
    hold_down(100, 5'd20, 1'b0, "pd and start held through reset");
    start = 1'b0;
    hold_down(100, 5'd20, 1'b0, "pd after start falls");
    release_down();
    expect_restart(1'b1, "release after pd and start held through reset");
    relock_check(BEST, 20 - BEST + 1, "release after pd and start held through reset");

    // A start during power-down waits for the release
    replica.configure(scale_for(target + 0.2, BEST, STEP), 0.0, STEP, 1'b1);
    search(5'(BEST + 1));
    replica.configure(scale_for(target + 0.2, SHIFTED, STEP), 0.0, STEP, 1'b1);
    power_down();
    hold_down(50, BEST, 1'b1, "pd before a start");
    start = 1'b1;
    hold_down(6, BEST, 1'b1, "start during pd");
    start = 1'b0;
    hold_down(100, BEST, 1'b1, "pd after a start");
    release_down();
    expect_restart(1'b1, "release after a start during pd");
    relock_check(SHIFTED, SHIFTED - BEST + 1, "release after a start during pd");

    // COVERAGE
    check(cover_first_exact > 0, "no first window read exactly the target");
    check(cover_first_near > 0, "no first window read one count off the target");
    check(cover_later_near > 0, "no later window locked one count off the target");
    check(cover_step_back > 0, "no change of sign kept the previous code");
    check(cover_keep_present > 0, "no change of sign kept the present code");
    check(cover_end_low > 0 && cover_end_high > 0, "an end code was never locked with the error outward");
    check(cover_saturated > 0, "the count never saturated");
    check(cover_timeout > 0, "no search timed out");
    check(cover_rounded_down > 0 && cover_rounded_up > 0, "the phase sweep did not round the count both ways");

    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #50ms;
    $display("FAIL bench did not finish");
    $finish;
  end

endmodule
