`timescale 1ns / 1ps

module sequencer_bench;

  localparam int WAIT_CYCLES = 64;
  localparam int LOCK_RACES = 16;
  localparam int RANDOM_CYCLES = 40000;  // CLK rises, directed part included
  localparam int SEED = 20261220;
  localparam int SHOWN_FAILURES = 20;
  localparam int MINIMUM_COVERAGE = 10;

  typedef enum {GOOD, OUTSIDE, NOT_VALID, NEITHER} race_kind;

  logic clk = 1'b0;
  logic pd = 1'b0;
  logic valid = 1'b0;
  logic window = 1'b0;
  wire integrator_reset;
  wire lock;

  taivar_sequencer sequencer (
      .clk(clk),
      .pd(pd),
      .valid(valid),
      .window(window),
      .integrator_reset(integrator_reset),
      .lock(lock)
  );

  always #500 clk = ~clk;

  // CHECKS
  int checks = 0;
  int failures = 0;

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      if (failures <= SHOWN_FAILURES) $display("FAIL at %0.1f ns: %s", $realtime, what);
    end
  endtask

  // SCOREBOARD
  // The bias wait counts CLK rises after PD falls. The race sampled at the release edge ran while the
  // integrator was still held, so the lock count starts with the race after it.
  int wait_edges;
  int good_run;
  int bad_run;
  logic expect_reset = 1'b1;
  logic expect_lock = 1'b0;

  // COVERAGE
  int lock_rises = 0;
  int lock_falls = 0;
  int near_rises = 0;
  int near_falls = 0;
  int pd_in_wait = 0;
  int pd_in_count = 0;
  int pd_in_lock = 0;
  int pd_clock_high = 0;
  int pd_clock_low = 0;
  int pd_across_edge = 0;

  function automatic bit good_race();
    return valid === 1'b1 && window === 1'b1;
  endfunction

  task automatic clear_model();
    wait_edges = 0;
    good_run = 0;
    bad_run = 0;
    expect_reset = 1'b1;
    expect_lock = 1'b0;
  endtask

  always @(posedge pd) begin
    if (expect_reset) pd_in_wait++;
    else if (expect_lock) pd_in_lock++;
    else pd_in_count++;
    if (clk) pd_clock_high++;
    else pd_clock_low++;
    clear_model();
  end

  always @(posedge clk) begin
    if (pd) begin
      pd_across_edge++;
      clear_model();
    end else if (expect_reset) begin
      wait_edges++;
      if (wait_edges == WAIT_CYCLES) expect_reset = 1'b0;
    end else if (!expect_lock) begin
      if (good_race()) begin
        good_run++;
      end else begin
        if (good_run == LOCK_RACES - 1) near_rises++;
        good_run = 0;
      end
      if (good_run == LOCK_RACES) begin
        expect_lock = 1'b1;
        bad_run = 0;
        lock_rises++;
      end
    end else begin
      if (!good_race()) begin
        bad_run++;
      end else begin
        if (bad_run == LOCK_RACES - 1) near_falls++;
        bad_run = 0;
      end
      if (bad_run == LOCK_RACES) begin
        expect_lock = 1'b0;
        good_run = 0;
        lock_falls++;
      end
    end
  end

  // COMPARISON
  task automatic compare(input string when);
    check(integrator_reset === expect_reset,
          $sformatf("%s, integrator_reset %b where %b is expected", when, integrator_reset, expect_reset));
    check(lock === expect_lock, $sformatf("%s, lock %b where %b is expected", when, lock, expect_lock));
  endtask

  always @(posedge clk) #1 compare("1 ns after CLK rise");
  always @(negedge clk) compare("at CLK fall");
  always @(posedge pd) #1 compare("1 ns after PD rise");
  always @(negedge pd) #1 compare("1 ns after PD fall");

  // An output may move only within 1 ns of a CLK rise or a PD rise.
  realtime last_clock_rise = -1.0e9;
  realtime last_pd_rise = -1.0e9;
  always @(posedge clk) last_clock_rise = $realtime;
  always @(posedge pd) last_pd_rise = $realtime;
  always @(integrator_reset or lock)
    if ($realtime > 0.0)
      check($realtime - last_clock_rise <= 1.0 || $realtime - last_pd_rise <= 1.0,
            $sformatf("outputs moved to %b %b away from a CLK or PD rise", integrator_reset, lock));

  // STIMULUS
  int edges = 0;
  int edges_since_pd_fall = 0;
  always @(posedge clk) edges++;
  always @(negedge pd) edges_since_pd_fall = 0;
  always @(posedge clk) edges_since_pd_fall++;

  int seed = SEED;

  function automatic int pick(input int low, input int high);
    return low + int'($unsigned($random(seed)) % (high - low + 1));
  endfunction

  function automatic race_kind bad_kind(input int index);
    case (index % 3)
      0: return OUTSIDE;
      1: return NOT_VALID;
      default: return NEITHER;
    endcase
  endfunction

  // Called 2 ns after a CLK rise, it sets the inputs for the next rise and returns 2 ns after it.
  task automatic race(input race_kind kind, input int delay = 300);
    #(delay);
    case (kind)
      GOOD: {valid, window} = 2'b11;
      OUTSIDE: {valid, window} = 2'b10;
      NOT_VALID: {valid, window} = 2'b01;
      NEITHER: {valid, window} = 2'b00;
    endcase
    @(posedge clk);
    #2;
  endtask

  task automatic races(input race_kind kind, input int count);
    repeat (count) race(kind);
  endtask

  task automatic bad_races(input int count);
    for (int index = 0; index < count; index++) race(bad_kind(index));
  endtask

  // PD edges keep 10 ns from every CLK edge so that no edge of the bench ties with one of CLK.
  function automatic int clear_of_edges(input int phase);
    int within_half = phase % 500;
    if (within_half < 10) return phase + 10;
    if (within_half > 490) return phase + 20;
    return phase;
  endfunction

  // Called 2 ns after a CLK rise, PD rises `offset` later and falls `width` after that. It returns 2 ns
  // after the next CLK rise, the first after PD fell.
  task automatic power_down(input int offset, input int width);
    int rise_phase = clear_of_edges(2 + offset);
    int fall_phase = clear_of_edges(rise_phase + width);
    #(rise_phase - 2);
    pd = 1'b1;
    #(fall_phase - rise_phase);
    pd = 1'b0;
    @(posedge clk);
    #2;
  endtask

  task automatic lock_should_be(input logic level, input string what);
    check(lock === level, $sformatf("%s, lock %b where %b is expected", what, lock, level));
  endtask

  // Good races run through the wait, which must neither shorten it nor count towards LOCK.
  task automatic expect_release(input string what);
    int limit = 4 * WAIT_CYCLES;
    while (integrator_reset === 1'b1 && edges_since_pd_fall < limit) race(GOOD);
    check(edges_since_pd_fall == WAIT_CYCLES,
          $sformatf("%s, integrator released at CLK rise %0d after PD fell, not %0d", what,
                    edges_since_pd_fall, WAIT_CYCLES));
    lock_should_be(1'b0, $sformatf("%s, at the release", what));
  endtask

  task automatic expect_lock_after(input int count, input string what);
    races(GOOD, count - 1);
    lock_should_be(1'b0, $sformatf("%s, after %0d good races", what, count - 1));
    race(GOOD);
    lock_should_be(1'b1, $sformatf("%s, after %0d good races", what, count));
  endtask

  task automatic random_segment();
    int choice = pick(0, 99);
    int length = pick(0, 3) == 0 ? LOCK_RACES - 1 : pick(1, 2 * LOCK_RACES + 2);
    if (choice < 38) begin
      repeat (length) race(GOOD, pick(20, 960));
    end else if (choice < 76) begin
      repeat (length) race(race_kind'(pick(1, 3)), pick(20, 960));
    end else if (choice < 96) begin
      repeat (length) race(race_kind'(pick(0, 1) ? 0 : pick(1, 3)), pick(20, 960));
    end else begin
      power_down(pick(8, 990), pick(pick(0, 1) ? 2 : 20, pick(0, 1) ? 300 : 3500));
    end
  endtask

  initial begin
    clear_model();
    #1 pd = 1'b1;

    // BIAS WAIT
    races(GOOD, 3);
    power_down(300, 100);
    expect_release("first wait");
    expect_lock_after(LOCK_RACES, "first lock");

    // LOCK FALLS AFTER 16 BAD RACES
    bad_races(LOCK_RACES - 1);
    lock_should_be(1'b1, "15 bad races");
    race(GOOD);
    races(OUTSIDE, LOCK_RACES - 1);
    lock_should_be(1'b1, "15 races outside the window");
    race(GOOD);
    races(NOT_VALID, LOCK_RACES - 1);
    lock_should_be(1'b1, "15 races in the window but not valid");
    race(GOOD);
    races(OUTSIDE, LOCK_RACES - 1);
    race(OUTSIDE);
    lock_should_be(1'b0, "16 races outside the window");

    // LOCK RISES AFTER 16 GOOD RACES
    races(GOOD, LOCK_RACES - 1);
    race(OUTSIDE);
    lock_should_be(1'b0, "15 good races and one outside the window");
    races(GOOD, LOCK_RACES - 1);
    race(NOT_VALID);
    lock_should_be(1'b0, "15 good races and one not valid");
    races(GOOD, LOCK_RACES - 1);
    race(NEITHER);
    lock_should_be(1'b0, "15 good races and one with neither");
    races(GOOD, 7);
    race(OUTSIDE);
    expect_lock_after(LOCK_RACES, "a bad race restarts the count");

    // EACH BAD RACE ALONE
    races(NOT_VALID, LOCK_RACES - 1);
    lock_should_be(1'b1, "15 races not valid");
    race(NOT_VALID);
    lock_should_be(1'b0, "16 races not valid");
    expect_lock_after(LOCK_RACES, "lock again");
    races(NEITHER, LOCK_RACES);
    lock_should_be(1'b0, "16 races with neither");
    expect_lock_after(LOCK_RACES, "lock again");
    bad_races(LOCK_RACES);
    lock_should_be(1'b0, "16 mixed bad races");

    // POWER-DOWN IN THE WAIT, COUNT AND LOCK
    power_down(200, 50);
    races(GOOD, 30);
    power_down(137, 40);
    expect_release("PD 30 cycles into the wait with CLK high");
    races(GOOD, 10);
    power_down(730, 1500);
    expect_release("PD through a CLK rise while counting");
    expect_lock_after(LOCK_RACES, "lock after PD while counting");
    bad_races(5);
    power_down(880, 3200);
    expect_release("PD through three CLK rises while locked");
    expect_lock_after(LOCK_RACES, "lock after PD while locked");
    power_down(20, 15);
    expect_release("short PD while locked with CLK high");
    races(GOOD, 50);
    power_down(700, 3);
    expect_release("PD of 3 ns in the wait with CLK low");

    // RANDOM
    while (edges < RANDOM_CYCLES) random_segment();

    // COVERAGE
    $display("lock rises %0d, falls %0d, near misses %0d and %0d", lock_rises, lock_falls, near_rises, near_falls);
    $display("PD in the wait %0d, count %0d, lock %0d, with CLK high %0d, low %0d, across a CLK rise %0d",
             pd_in_wait, pd_in_count, pd_in_lock, pd_clock_high, pd_clock_low, pd_across_edge);
    check(lock_rises >= MINIMUM_COVERAGE, "too few lock rises");
    check(lock_falls >= MINIMUM_COVERAGE, "too few lock falls");
    check(near_rises >= MINIMUM_COVERAGE, "too few runs of 15 good races");
    check(near_falls >= MINIMUM_COVERAGE, "too few runs of 15 bad races while locked");
    check(pd_in_wait >= MINIMUM_COVERAGE, "too few PD pulses in the wait");
    check(pd_in_count >= MINIMUM_COVERAGE, "too few PD pulses while counting");
    check(pd_in_lock >= MINIMUM_COVERAGE, "too few PD pulses while locked");
    check(pd_clock_high >= MINIMUM_COVERAGE, "too few PD pulses with CLK high");
    check(pd_clock_low >= MINIMUM_COVERAGE, "too few PD pulses with CLK low");
    check(pd_across_edge >= MINIMUM_COVERAGE, "too few PD pulses across a CLK rise");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("sequencer bench finished");
    $finish;
  end

endmodule
