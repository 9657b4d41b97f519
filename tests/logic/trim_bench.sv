`timescale 1ns / 1ps

module trim_bench;

  // analog model
  localparam real BRANCH_CURRENT   = 110e-6;
  localparam real TEST_CURRENT     = 30e-6;
  localparam real GAIN_STEP        = 0.0022;
  localparam real SENSE_RESISTANCE = 100e3;
  localparam real OFFSET_SIGMA     = 5e-3;
  localparam real SAMPLE_SETTLE_NS = 300.0;
  // sampled noise of the hold capacitor and the branch, a quarter of a step a decision
  localparam real NOISE_SIGMA      = 0.25 * GAIN_STEP * TEST_CURRENT;

  // requirements
  localparam real FIRST_DECISION_MIN_NS = 10_000.0;
  localparam real COMPARE_MIN_NS        = 1_000.0;
  localparam real NOMINAL_PERIOD_NS     = 500.0;
  localparam int  IDLE_CYCLES           = 40;

  // what the cmp line shows before it settles
  localparam int SHOWS_UNKNOWN  = 0;
  localparam int SHOWS_PREVIOUS = 1;
  localparam int SHOWS_WRONG    = 2;

  localparam int CODE_BITS = 6;
  localparam int SEARCHES  = 2;

  logic                 clk = 1'b0;
  logic                 rst_n;
  logic                 cmp;
  logic                 pd = 1'b0;
  wire                  hold;
  wire                  inject;
  wire                  sample;
  wire                  done;
  wire [CODE_BITS:0]    trim;

  enkir_trim dut (
    .clk    (clk),
    .rst_n  (rst_n),
    .cmp    (cmp),
    .pd     (pd),
    .hold   (hold),
    .inject (inject),
    .sample (sample),
    .done   (done),
    .trim   (trim)
  );

  real    half_period_ns = NOMINAL_PERIOD_NS / 2.0;
  integer seed = 17;

  always #(half_period_ns) clk = ~clk;

  // per-run state of the model
  real gain_offset;
  real error_current;
  real offset_voltage;
  real cmp_settle_ns;
  int  settle_shows;
  bit  noisy;

  real     held_current;
  bit      held_valid;
  realtime last_move;
  logic    answer;

  // icarus 13 reports a concatenation as unknown under $isunknown even when every bit is known
  function automatic bit known(input logic [15:0] value);
    return ^value !== 1'bx;
  endfunction

  // trim counts half steps
  function automatic real gain(input real trim_code);
    return gain_offset + trim_code * GAIN_STEP / 2.0;
  endfunction

  function automatic real noise();
    return noisy ? NOISE_SIGMA * $dist_normal(seed, 0, 1000) / 1000.0 : 0.0;
  endfunction

  function automatic real sense_current(input logic phase_a, input real code);
    if (phase_a) return gain(code) * (BRANCH_CURRENT + TEST_CURRENT);
    else         return gain(code) * BRANCH_CURRENT + TEST_CURRENT;
  endfunction

  // sign of V(sn) - V(hg) against the offset, with the held current taken in the other phase
  function automatic logic compare_answer(input logic compared_a, input real code);
    real held;
    held = sense_current(!compared_a, code) + error_current;
    return (sense_current(compared_a, code) - held) * SENSE_RESISTANCE > offset_voltage;
  endfunction

  always @(inject or trim or hold) last_move = $realtime;

  // copier: holds the sense current present when sample falls
  always @(negedge sample) begin
    held_valid = hold === 1'b1 && known({inject, trim})
                 && $realtime - last_move >= SAMPLE_SETTLE_NS;
    if (held_valid) held_current = sense_current(inject, trim) + error_current + noise();
  end

  always @(posedge sample) held_valid = 1'b0;

  // comparator with a slow settle
  initial begin
    cmp = 1'bx;
    forever begin
      #1;
      if (held_valid && sample === 1'b0 && hold === 1'b1 && known({inject, trim})) begin
        answer = (sense_current(inject, trim) - held_current) * SENSE_RESISTANCE > offset_voltage;
        if ($realtime - last_move >= cmp_settle_ns) cmp = answer;
        else case (settle_shows)
          SHOWS_UNKNOWN: cmp = 1'bx;
          SHOWS_WRONG:   cmp = ~answer;
          default:       ;
        endcase
      end else begin
        case (settle_shows)
          SHOWS_UNKNOWN: cmp = 1'bx;
          SHOWS_WRONG:   cmp = $random(seed);
          default:       ;
        endcase
      end
    end
  end

  // expected sequence; a restart by pd shows the reset state from abort_cycle until the new start
  int decision_cycles;
  int decisions;
  int first_start;
  int abort_cycle;
  int start_cycle;

  logic [CODE_BITS-1:0] trial   [SEARCHES * CODE_BITS];
  logic [CODE_BITS-1:0] found   [SEARCHES];
  logic [CODE_BITS:0]   loaded;

  function automatic logic search_polarity(input int search);
    return dut.FIRST_POLARITY ^ search[0];
  endfunction

  task automatic plan_searches();
    logic [CODE_BITS-1:0] code;
    logic                 polarity;
    logic                 keep;
    int                   d;

    d = 0;
    for (int search = 0; search < SEARCHES; search++) begin
      polarity = search_polarity(search);
      code = '0;
      for (int b = CODE_BITS - 1; b >= 0; b--) begin
        trial[d] = code | (1 << b);
        keep = compare_answer(!polarity, 2 * trial[d]) == polarity;
        if (keep) code = trial[d];
        d++;
      end
      found[search] = code;
    end
    loaded = {1'b0, found[0]} + found[1] + 1'b1;
  endtask

  function automatic logic [CODE_BITS+4:0] expected(input int cycle);
    int d;
    int step;
    int start;
    logic polarity;

    start = cycle < abort_cycle ? first_start : start_cycle;
    if (cycle < start)
      return {1'b1, 1'b0, 1'b1, 1'b0, 7'd64};

    d = (cycle - start) / decision_cycles;
    step = (cycle - start) % decision_cycles;
    if (d >= decisions)
      return {1'b0, 1'b0, 1'b1, 1'b1, loaded};

    polarity = search_polarity(d / CODE_BITS);
    if (step < dut.SAMPLE_CYCLES)
      return {1'b1, polarity, 1'b1, 1'b0, trial[d], 1'b0};
    if (step < dut.SAMPLE_CYCLES + dut.HOLD_CYCLES)
      return {1'b1, polarity, 1'b0, 1'b0, trial[d], 1'b0};
    return {1'b1, !polarity, 1'b0, 1'b0, trial[d], 1'b0};
  endfunction

  // checks
  int failures = 0;
  int runs = 0;

  task automatic fail(input string what);
    failures++;
    $display("run %0d: FAIL %s", runs, what);
  endtask

  realtime release_time;
  realtime first_sample_fall;
  realtime compare_start;
  realtime shortest_compare;
  int      done_rises;

  always @(negedge sample)
    if (rst_n === 1'b1 && first_sample_fall == 0) first_sample_fall = $realtime;

  // a compared phase runs while inject differs from its level when sample fell
  logic    sampled_inject;
  bit      comparing;

  always @(inject or sample or hold) begin
    #0.01;
    if (rst_n === 1'b1) begin
      if (sample === 1'b1) sampled_inject = inject;
      if (!comparing && hold === 1'b1 && sample === 1'b0 && inject !== sampled_inject) begin
        comparing = 1'b1;
        compare_start = $realtime - 0.01;
      end else if (comparing && !(hold === 1'b1 && sample === 1'b0 && inject !== sampled_inject)) begin
        comparing = 1'b0;
        if ($realtime - 0.01 - compare_start < shortest_compare)
          shortest_compare = $realtime - 0.01 - compare_start;
      end
    end
  end

  always @(posedge done) if (rst_n === 1'b1) done_rises++;

  // the flops' clock once done is set; the edge that sets done reads done low here
  int gated_edges;

  always @(posedge dut.gated_clk) if (rst_n === 1'b1 && done === 1'b1) gated_edges++;

  // pd falls, or rises, after the negative clock edge of a given cycle, at a seeded phase
  task automatic move_pd(input logic level);
    pd <= #(half_period_ns * (0.2 + 0.6 * ($unsigned($random(seed)) % 1000) / 1000.0)) level;
  endtask

  // pd_low_cycle: pd is high from reset and falls in that cycle, 0 for low throughout;
  // pulse_after, pulse_cycles: a pd pulse that many cycles into the first search, and its length
  task automatic run_case(input real clock_mhz, input real ideal_code, input real error_ua,
                          input real offset_mv, input real settle_ns, input int shows,
                          input bit with_noise = 1'b0, input int pd_low_cycle = 0,
                          input int pulse_after = 0, input int pulse_cycles = 0);
    logic [CODE_BITS+4:0] seen;
    logic [CODE_BITS+4:0] want;
    real                  tolerance;
    bit                   sequence_ok;
    real                  first_decision_ns;
    int                   total;
    int                   pulse_cycle;
    int                   search_cycles;

    runs++;
    rst_n = 1'b0;
    pd = pd_low_cycle > 0;
    half_period_ns = 1e3 / clock_mhz / 2.0;
    gain_offset = 1.0 - ideal_code * GAIN_STEP;
    error_current = error_ua * 1e-6;
    offset_voltage = offset_mv * 1e-3;
    cmp_settle_ns = settle_ns;
    settle_shows = shows;
    noisy = with_noise;
    repeat (3) @(posedge clk);

    #1;
    if ({hold, inject, sample, done, trim} !== {1'b1, 1'b0, 1'b1, 1'b0, 7'd64})
      fail($sformatf("reset state %b", {hold, inject, sample, done, trim}));

    decision_cycles = dut.SAMPLE_CYCLES + dut.HOLD_CYCLES + dut.COMPARE_CYCLES + dut.SYNC_STAGES;
    decisions = SEARCHES * CODE_BITS;
    search_cycles = decisions * decision_cycles;
    if (!noisy) plan_searches();

    // the wait counts from the clock edge after pd falls, and its synchroniser adds its stages
    first_start = pd_low_cycle + dut.SYNC_STAGES + dut.WAIT_CYCLES;
    abort_cycle = 1 << 30;
    start_cycle = first_start;
    pulse_cycle = pulse_cycles > 0 ? first_start + pulse_after : 0;
    if (pulse_cycles > 0 && pulse_cycle + dut.SYNC_STAGES + 1 <= first_start + search_cycles) begin
      abort_cycle = pulse_cycle + dut.SYNC_STAGES + 1;
      start_cycle = pulse_cycle + pulse_cycles + dut.SYNC_STAGES + dut.WAIT_CYCLES;
    end

    // release away from the edges, at a seeded phase
    @(negedge clk);
    #(half_period_ns * (0.2 + 0.6 * ($unsigned($random(seed)) % 1000) / 1000.0));
    first_sample_fall = 0;
    comparing = 1'b0;
    sampled_inject = inject;
    shortest_compare = 1e9;
    done_rises = 0;
    gated_edges = 0;
    rst_n = 1'b1;
    release_time = $realtime;

    sequence_ok = 1'b1;
    total = start_cycle + search_cycles + IDLE_CYCLES;
    // a pulse after done is followed by more than a whole wait and a decision
    if (pulse_cycles > 0 && pulse_cycle + pulse_cycles + dut.SYNC_STAGES + dut.WAIT_CYCLES + decision_cycles > total)
      total = pulse_cycle + pulse_cycles + dut.SYNC_STAGES + dut.WAIT_CYCLES + decision_cycles;
    for (int cycle = 1; cycle <= total; cycle++) begin
      @(posedge clk);
      @(negedge clk);
      if (cycle == pd_low_cycle) move_pd(1'b0);
      if (pulse_cycles > 0 && cycle == pulse_cycle) move_pd(1'b1);
      if (pulse_cycles > 0 && cycle == pulse_cycle + pulse_cycles) move_pd(1'b0);
      seen = {hold, inject, sample, done, trim};
      want = expected(cycle);
      // with noise the decisions are not known beforehand: only the phases are checked
      if (noisy) want[CODE_BITS:0] = seen[CODE_BITS:0];
      if (sequence_ok && seen !== want) begin
        sequence_ok = 1'b0;
        fail($sformatf("cycle %0d: hold inject sample done trim = %b %b %b %b %0d, expected %b %b %b %b %0d",
                       cycle, seen[10], seen[9], seen[8], seen[7], seen[6:0],
                       want[10], want[9], want[8], want[7], want[6:0]));
      end
    end

    // half a step either way without noise, one step with it, in the trim dac's half steps
    tolerance = noisy ? 2.0 : 1.0;
    if (!known(trim) || trim > 2.0 * ideal_code + tolerance || trim < 2.0 * ideal_code - tolerance)
      fail($sformatf("loaded code %0d, ideal %.2f half steps", trim, 2.0 * ideal_code));


    first_decision_ns = first_sample_fall - dut.SAMPLE_CYCLES * 2.0 * half_period_ns - release_time;
    if (first_sample_fall == 0 || first_decision_ns < FIRST_DECISION_MIN_NS)
      fail($sformatf("first decision %.0f ns after reset", first_decision_ns));

    if (2.0 * half_period_ns >= NOMINAL_PERIOD_NS - 0.001 && shortest_compare < COMPARE_MIN_NS)
      fail($sformatf("compared phase of %.0f ns", shortest_compare));

    if (done_rises != 1)
      fail($sformatf("done rose %0d times", done_rises));

    if (gated_edges != 0)
      fail($sformatf("%0d clock edges reached the flops after done", gated_edges));

    if (noisy)
      $display("run %0d: %.2f MHz ideal %.2f e %.2f uA offset %+.1f mV settle %.0f ns shows %0d, noisy: loaded %0d of %.1f half steps first decision %.2f us compared phase %.2f us",
               runs, clock_mhz, ideal_code, error_ua, offset_mv, settle_ns, shows,
               trim, 2.0 * ideal_code, first_decision_ns / 1e3, shortest_compare / 1e3);
    else
      $display("run %0d: %.2f MHz ideal %.2f e %.2f uA offset %+.1f mV settle %.0f ns shows %0d: codes %0d %0d loaded %0d (expected %0d) first decision %.2f us compared phase %.2f us",
               runs, clock_mhz, ideal_code, error_ua, offset_mv, settle_ns, shows,
               found[0], found[1], trim, loaded, first_decision_ns / 1e3, shortest_compare / 1e3);
  endtask

  real ideal_codes [] = '{16.3, 19.8, 23.5, 27.1, 30.6, 32.0, 33.9, 37.4, 41.2, 44.7, 48.0};
  real errors_ua   [] = '{0.0, 0.3, 0.45, -0.3};
  real offsets_mv  [] = '{-15.0, -5.0, 0.0, 5.0, 15.0};
  real edge_codes  [] = '{2.0, 2.6, 4.3, 9.9, 55.1, 58.7, 60.4, 61.0};

  initial begin
    int n;
    int search;
    real ideal;

    rst_n = 1'bx;
    #3;

    // budgeted errors over the range that mismatch and the untrimmed gain span
    n = 0;
    foreach (ideal_codes[i])
      foreach (errors_ua[j]) begin
        run_case(2.0, ideal_codes[i], errors_ua[j], offsets_mv[n % 5], 700.0, n % 3);
        n++;
      end

    // one search order off by the whole 1.5 % at both clock limits
    run_case(2.4, 24.2, 0.3, 15.0, 700.0, SHOWS_UNKNOWN);
    run_case(2.4, 40.8, 0.3, -15.0, 700.0, SHOWS_WRONG);
    run_case(1.0, 25.5, -0.3, -15.0, 700.0, SHOWS_PREVIOUS);
    run_case(1.0, 38.3, 0.45, 0.0, 700.0, SHOWS_UNKNOWN);

    // cmp read no sooner than a full microsecond into the compared phase
    run_case(2.0, 29.7, 0.3, 15.0, COMPARE_MIN_NS - 10.0, SHOWS_WRONG);
    run_case(2.0, 35.3, -0.45, -15.0, COMPARE_MIN_NS - 10.0, SHOWS_WRONG);

    // full code range with small errors, so that neither search runs off the end
    foreach (edge_codes[i])
      run_case(i % 2 ? 2.4 : 2.0, edge_codes[i], 0.1, i % 2 ? 3.0 : -3.0, 700.0, i % 3);

    // seeded draws within the budget, the last ones with a noisy threshold each decision
    for (int i = 0; i < 24; i++) begin
      ideal = 16.0 + 32.0 * ($unsigned($random(seed)) % 10000) / 10000.0;
      run_case(i % 3 == 0 ? 2.4 : 2.0, ideal,
               0.3 + 0.15 * (($unsigned($random(seed)) % 2001) / 1000.0 - 1.0),
               3.0 * OFFSET_SIGMA * 1e3 * (($unsigned($random(seed)) % 2001) / 1000.0 - 1.0),
               700.0, i % 3, i >= 12);
    end

    // pd high through power-up, falling long after a whole wait
    run_case(2.0, 30.6, 0.3, 5.0, 700.0, SHOWS_WRONG, 1'b0, 60);
    run_case(2.4, 41.2, -0.3, -15.0, 700.0, SHOWS_UNKNOWN, 1'b0, 31);
    run_case(1.0, 19.8, 0.45, 15.0, 700.0, SHOWS_PREVIOUS, 1'b1, 45);

    // pd pulses in the wait and in each search, from one cycle to longer than a whole wait
    search = SEARCHES * CODE_BITS * (dut.SAMPLE_CYCLES + dut.HOLD_CYCLES + dut.COMPARE_CYCLES + dut.SYNC_STAGES);
    run_case(2.0, 23.5, 0.3, -5.0, 700.0, SHOWS_PREVIOUS, 1'b0, 0, -10, 3);
    run_case(2.0, 27.1, 0.3, 5.0, 700.0, SHOWS_WRONG, 1'b0, 0, 8, 1);
    run_case(2.4, 37.4, -0.3, 0.0, 700.0, SHOWS_UNKNOWN, 1'b0, 0, search / 2 + 4, 30);
    run_case(1.0, 44.7, 0.45, -15.0, 700.0, SHOWS_WRONG, 1'b0, 40, search - 9, 2);
    for (int i = 0; i < 6; i++) begin
      ideal = 16.0 + 32.0 * ($unsigned($random(seed)) % 10000) / 10000.0;
      run_case(i % 2 ? 2.4 : 2.0, ideal, 0.3, i % 2 ? 5.0 : -5.0, 700.0, i % 3, i >= 3, 0,
               1 + $unsigned($random(seed)) % (search - 4), 1 + $unsigned($random(seed)) % 30);
    end

    // pd reaching the logic on the clock edge that would set done restarts the search; one
    // cycle later it is ignored
    run_case(2.0, 33.9, 0.3, 5.0, 700.0, SHOWS_WRONG, 1'b0, 0, search - dut.SYNC_STAGES - 1, 4);
    run_case(2.0, 33.9, 0.3, 5.0, 700.0, SHOWS_WRONG, 1'b0, 0, search - dut.SYNC_STAGES, 4);

    // power-down after done, one cycle and longer than a whole wait
    run_case(2.0, 16.3, 0.3, -15.0, 700.0, SHOWS_UNKNOWN, 1'b0, 0, search + 5, 1);
    run_case(2.4, 48.0, -0.45, 15.0, 700.0, SHOWS_PREVIOUS, 1'b0, 35, search + 12, 40);

    $display("runs = %0d", runs);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
