// Self-checking bench of the qualifier around a behavioural detector and divider

`timescale 1ns / 1ps

module qualifier_tb;

  // ckdiv periods of the tank at 0.954 and 1.051 GHz, divided by 4
  localparam realtime SLOW_PERIOD = 4.193;
  localparam realtime FAST_PERIOD = 3.806;

  localparam int SYNC_STAGES = 2;
  localparam int CYCLES = 16;
  localparam int QUALIFY_EDGES = SYNC_STAGES + CYCLES;

  // No det or EN edge is placed within GUARD of a rising ckdiv edge, because the
  // zero-delay flops would race the stimulus there and the reference could not
  // tell which sample they took.
  localparam realtime GUARD = 0.02;
  localparam realtime CHECK_DELAY = 0.1;
  localparam realtime GATE_WINDOW = 0.25;
  localparam realtime ARM_DELAY = 0.25;
  localparam int MAX_REPORTS = 20;
  localparam realtime WATCHDOG = 2000000.0;

  logic ckdiv, en, det;
  logic [1:0] outputs;
  wire clk_en = outputs[1];
  wire ready = outputs[0];

  qualifier_cosim dut (
      .inputs ({ckdiv, en, det}),
      .outputs(outputs)
  );

  // counters
  int failures, checks;
  int edge_checks, reset_checks, gate_checks;
  int bursts, qualified_bursts, restarts, short_pulses, long_pulses;
  int aborts_high[QUALIFY_EDGES];
  int aborts_low, stops_qualified_high, stops_qualified_low, stops_ckdiv_high, stops_ckdiv_low;
  int carried_bursts, clock_through_bursts, armed_bursts;
  integer seed = 1;

  task automatic check(input bit pass, input string what);
    checks++;
    if (!pass) begin
      failures++;
      if (failures <= MAX_REPORTS) $display("note: check failed at %0.3f ns, %s", $realtime, what);
    end
  endtask

  task automatic require(input bit met, input string what);
    if (!met) begin
      failures++;
      $display("note: too little was run, %s", what);
    end
  endtask

  function automatic real uniform(input real low, input real high);
    return low + (high - low) * ($unsigned($random(seed)) % 100000) / 100000.0;
  endfunction

  function automatic int pick(input int count);
    return $unsigned($random(seed)) % count;
  endfunction

  // behavioural divider
  realtime period = SLOW_PERIOD;
  realtime origin;
  bit clock_running;

  always begin : divider
    int n;
    wait (clock_running);
    n = 0;
    forever begin
      #(origin + n * period - $realtime) ckdiv = 1'b1;
      #(origin + (n + 0.5) * period - $realtime) ckdiv = 1'b0;
      n++;
    end
  end

  task automatic start_clock(input realtime first_edge);
    origin = first_edge;
    clock_running = 1'b1;
  endtask

  // The divider's flops are reset by EN, so ckdiv drops with it.
  task automatic stop_clock;
    clock_running = 1'b0;
    disable divider;
    ckdiv = 1'b0;
  endtask

  function automatic realtime clear_of_edges(input realtime t);
    realtime phase;
    if (t < $realtime) t = $realtime;
    phase = t - origin - $floor((t - origin) / period) * period;
    if (phase < GUARD) return t + GUARD;
    if (phase > period - GUARD) return t + 2 * GUARD;
    return t;
  endfunction

  task automatic wait_until(input realtime t);
    if (t > $realtime) #(t - $realtime);
  endtask

  task automatic drive_det(input realtime t, input logic value);
    wait_until(clear_of_edges(t));
    det = value;
  endtask

  // reference model
  // We keep the det samples of the latest 18 rising edges rather than a count, so
  // the reference shares no structure with the RTL's counter.
  logic [QUALIFY_EDGES-1:0] history;
  bit expected;
  int run;
  int edges_since_enable;
  realtime last_rise;

  always @(posedge ckdiv) last_rise = $realtime;

  always @(posedge ckdiv) begin
    if (en === 1'b1) begin
      edges_since_enable++;
      history = {history[QUALIFY_EDGES-2:0], det === 1'b1};
      if (det === 1'b1) begin
        run++;
      end else begin
        if (run > 0 && run < CYCLES && !expected) restarts++;
        run = 0;
      end
      if (&history[QUALIFY_EDGES-1:SYNC_STAGES]) expected = 1'b1;
      #CHECK_DELAY;
      edge_checks++;
      check(clk_en === expected && ready === expected,
            $sformatf("edge %0d after EN rose, clk_en %b ready %b, expected %b", edges_since_enable,
                      clk_en, ready, expected));
    end else begin
      #CHECK_DELAY;
      reset_checks++;
      check(clk_en === 1'b0 && ready === 1'b0,
            $sformatf("ckdiv edge while EN low, clk_en %b ready %b", clk_en, ready));
    end
  end

  always @(negedge en) begin
    history = '0;
    run = 0;
    expected = 1'b0;
    edges_since_enable = 0;
    #0.001;
    reset_checks++;
    check(clk_en === 1'b0 && ready === 1'b0,
          $sformatf("right after EN fell, clk_en %b ready %b", clk_en, ready));
  end

  // The macro's clock-gate latch closes on the rising ckdiv edge and opens again
  // when ckdiv falls, so clk_en may only move just after a rising edge.
  always @(clk_en) begin
    if (en === 1'b1) begin
      gate_checks++;
      check(ckdiv === 1'b1 && $realtime - last_rise <= GATE_WINDOW,
            $sformatf("clk_en moved to %b with ckdiv %b, %0.3f ns after its rising edge", clk_en, ckdiv,
                      $realtime - last_rise));
    end
  end

  // stimulus of one burst
  bit det_after_edge;
  bit det_through_reset;
  bit clock_through_reset;

  task automatic record_stop;
    if (expected) begin
      qualified_bursts++;
      if (det === 1'b1) stops_qualified_high++;
      else stops_qualified_low++;
    end else if (det === 1'b1) begin
      aborts_high[run < QUALIFY_EDGES ? run : QUALIFY_EDGES-1]++;
    end else begin
      aborts_low++;
    end
    if (ckdiv === 1'b1) stops_ckdiv_high++;
    else stops_ckdiv_low++;
  endtask

  task automatic chatter(input int pulses);
    realtime width;
    repeat (pulses) begin
      repeat (1 + pick(24)) @(posedge ckdiv);
      drive_det($realtime + uniform(0.05, 0.9) * period, 1'b0);
      case (pick(6))
        0: width = 0.12 * period;
        1: width = 0.35 * period;
        2: width = 0.8 * period;
        3: width = 1.3 * period;
        4: width = 2.6 * period;
        default: width = 5.5 * period;
      endcase
      if (width < period) short_pulses++;
      else long_pulses++;
      drive_det($realtime + width, 1'b1);
    end
  endtask

  // EN falls once det has been sampled high at stop_edges edges in a row, at
  // stop_phase of that cycle, or with stop_edges -1 a few edges after qualification.
  task automatic burst(input int pulses, input int stop_edges, input real stop_phase, input bit det_low_at_stop,
                       input realtime low_time);
    realtime stop_time;
    bursts++;
    if (det === 1'b1) carried_bursts++;
    if (clock_running) clock_through_bursts++;

    wait_until(clear_of_edges($realtime));
    en = 1'b1;
    if (!clock_running) start_clock($realtime + uniform(15, 45));

    if (det_after_edge) begin
      armed_bursts++;
      wait_until(origin);
      repeat (2 + pick(12)) @(posedge ckdiv);
      #ARM_DELAY det = 1'b1;
    end else begin
      drive_det(origin + uniform(1, 20) * period, 1'b1);
    end

    chatter(pulses);

    if (stop_edges >= 0) begin
      wait (run >= stop_edges);
      stop_time = last_rise + stop_phase * period;
      if (stop_time <= $realtime) stop_time = $realtime + 0.5 * (last_rise + period - $realtime);
    end else begin
      wait (expected);
      repeat (1 + pick(6)) @(posedge ckdiv);
      stop_time = $realtime + stop_phase * period;
    end
    stop_time = clear_of_edges(stop_time);
    if (det_low_at_stop) drive_det(stop_time - uniform(0.1, 0.9) * period, 1'b0);
    wait_until(clear_of_edges(stop_time));

    record_stop();
    en = 1'b0;
    if (!clock_through_reset) stop_clock();
    if (!det_through_reset) #0.1 det = 1'b0;

    wait_until(clear_of_edges($realtime + low_time));
    reset_checks++;
    check(clk_en === 1'b0 && ready === 1'b0,
          $sformatf("before EN rose again, clk_en %b ready %b", clk_en, ready));
  endtask

  task automatic run_corner(input realtime ckdiv_period);
    int counts_covered;
    stop_clock();
    period = ckdiv_period;
    det_after_edge = 0;
    det_through_reset = 0;
    clock_through_reset = 0;
    bursts = 0;
    qualified_bursts = 0;
    restarts = 0;
    short_pulses = 0;
    long_pulses = 0;
    aborts_low = 0;
    stops_qualified_high = 0;
    stops_qualified_low = 0;
    stops_ckdiv_high = 0;
    stops_ckdiv_low = 0;
    carried_bursts = 0;
    clock_through_bursts = 0;
    armed_bursts = 0;
    for (int n = 0; n < QUALIFY_EDGES; n++) aborts_high[n] = 0;

    // EN falls at every point of the count with det high, in both ckdiv phases
    for (int n = 0; n < QUALIFY_EDGES; n++) begin
      burst(0, n, 0.25, 0, uniform(2, 60));
      burst(0, n, 0.75, 0, uniform(2, 60));
    end

    // det falls shortly before EN
    for (int n = 1; n < QUALIFY_EDGES; n += 2) burst(0, n, uniform(0, 1), 1, uniform(2, 60));

    // EN falls after qualification, det high and low
    for (int i = 0; i < 6; i++) burst(0, -1, uniform(0, 1), i % 2, uniform(2, 60));

    // det chatters near threshold
    for (int i = 0; i < 30; i++) burst(1 + pick(5), -1, uniform(0, 1), pick(2), uniform(2, 60));

    // det rises just after a rising edge, as the detector's latch does
    det_after_edge = 1;
    for (int i = 0; i < 6; i++) burst(pick(2), -1, uniform(0, 1), 0, uniform(2, 60));
    det_after_edge = 0;

    // det held high through a short EN low, so nothing may carry into the next burst
    det_through_reset = 1;
    for (int i = 0; i < 8; i++) begin
      burst(0, i < 4 ? -1 : 4 + 3 * i, uniform(0, 1), 0, uniform(0.3, 1.5) * period);
    end
    burst(0, -1, uniform(0, 1), 0, uniform(0.3, 1.5) * period);
    det_through_reset = 0;
    burst(0, -1, uniform(0, 1), 0, uniform(2, 60));

    // ckdiv left running while EN is low, with short and long EN low times
    clock_through_reset = 1;
    for (int i = 0; i < 8; i++) begin
      det_through_reset = i % 2;
      burst(pick(3), i < 4 ? -1 : pick(QUALIFY_EDGES), uniform(0, 1), 0,
            i % 3 == 0 ? uniform(0.2, 0.9) * period : uniform(2, 40));
    end
    det_through_reset = 0;
    clock_through_reset = 0;
    burst(0, -1, uniform(0, 1), 0, 20);

    $display("note: ckdiv period %0.3f ns, %0d bursts, %0d reached qualification, %0d restarts of the count",
             period, bursts, qualified_bursts, restarts);
    $display("note: ckdiv period %0.3f ns, det pulsed low %0d times shorter and %0d times longer than a period",
             period, short_pulses, long_pulses);
    counts_covered = 0;
    for (int n = 0; n < QUALIFY_EDGES; n++) if (aborts_high[n] > 0) counts_covered++;
    $display("note: ckdiv period %0.3f ns, EN fell before qualification with det high at %0d of the counts 0 to %0d, %0d times with det low, %0d and %0d times after qualification with det high and low",
             period, counts_covered, QUALIFY_EDGES - 1, aborts_low, stops_qualified_high, stops_qualified_low);
    $display("note: ckdiv period %0.3f ns, %0d bursts began with det high, %0d with ckdiv running through EN low, %0d with det rising just after a ckdiv edge",
             period, carried_bursts, clock_through_bursts, armed_bursts);

    for (int n = 0; n < QUALIFY_EDGES; n++) begin
      require(aborts_high[n] >= 1, $sformatf("EN fell at count %0d with det high %0d times", n, aborts_high[n]));
    end
    require(aborts_low >= 5, $sformatf("EN fell before qualification with det low %0d times", aborts_low));
    require(stops_qualified_high >= 2 && stops_qualified_low >= 2, "EN fell after qualification too rarely");
    require(stops_ckdiv_high >= 20 && stops_ckdiv_low >= 20, "EN fell too rarely in one ckdiv phase");
    require(qualified_bursts >= 40, $sformatf("only %0d bursts reached qualification", qualified_bursts));
    require(restarts >= 20, $sformatf("only %0d restarts of the count", restarts));
    require(short_pulses >= 10 && long_pulses >= 10, "too few short or long det pulses");
    require(carried_bursts >= 8, "too few bursts began with det high");
    require(clock_through_bursts >= 6, "too few bursts with ckdiv running through EN low");
    require(armed_bursts >= 6, "too few bursts with det rising just after a ckdiv edge");
  endtask

  initial begin
    #1;
    det = 1'b0;
    ckdiv = 1'b0;
    en = 1'b0;
    #10;

    run_corner(SLOW_PERIOD);
    run_corner(FAST_PERIOD);

    require(edge_checks >= 5000, $sformatf("only %0d checks at rising ckdiv edges", edge_checks));
    require(reset_checks >= 300, $sformatf("only %0d checks of EN low", reset_checks));
    require(gate_checks >= 80, $sformatf("only %0d checks of clk_en timing", gate_checks));
    $display("note: %0d checks, %0d against the reference at rising ckdiv edges, %0d with EN low or just after it fell, %0d of clk_en timing",
             checks, edge_checks, reset_checks, gate_checks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(WATCHDOG);
    $display("note: the bench did not finish within %0.0f ns", WATCHDOG);
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
