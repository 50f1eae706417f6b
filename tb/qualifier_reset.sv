// Reset test of the qualifier from unknown flops

`timescale 1ns / 1ps

module qualifier_reset;

  localparam int CASES = 4;
  localparam realtime SLOW_HALF = 2.0965;
  localparam realtime FAST_HALF = 1.903;
  localparam int LOW_SAMPLES = 6;
  localparam int EDGE_SAMPLES = 24;
  localparam int MIN_SAMPLES = LOW_SAMPLES + 1 + 2 * 8 + EDGE_SAMPLES;
  localparam int MAX_REPORTS = 20;
  localparam realtime WATCHDOG = 100000.0;

  // Nothing here is initialised, so the flops and the inputs start at X.
  logic [CASES-1:0] ckdiv, en, det;
  logic [CASES-1:0] clock_on, det_toggling, done;
  wire [2*CASES-1:0] outputs;

  for (genvar k = 0; k < CASES; k++) begin : instance_case
    qualifier_cosim dut (
        .inputs ({ckdiv[k], en[k], det[k]}),
        .outputs(outputs[2*k+:2])
    );

    // ckdiv leaves X on its first toggle
    always begin
      wait (clock_on[k] === 1'b1);
      #((k % 2) ? FAST_HALF : SLOW_HALF);
      if (clock_on[k] === 1'b1) ckdiv[k] = (ckdiv[k] === 1'b1) ? 1'b0 : 1'b1;
    end

    always begin
      wait (det_toggling[k] === 1'b1);
      #(0.7 + 1.3 * k);
      if (det_toggling[k] === 1'b1) det[k] = (det[k] === 1'b1) ? 1'b0 : 1'b1;
    end
  end

  int samples, unknowns;
  int case_samples[CASES];

  task automatic sample(input int k, input string when);
    logic [1:0] value;
    value = outputs[2*k+:2];
    samples++;
    case_samples[k]++;
    if (^value === 1'bx) begin
      unknowns++;
      if (unknowns <= MAX_REPORTS)
        $display("note: case %0d, %s, clk_en %b ready %b at %0.3f ns", k, when, value[1], value[0], $realtime);
    end
  endtask

  function automatic real low_fraction(input int i);
    case (i)
      0: return 0.001;
      1: return 0.1;
      2: return 0.3;
      3: return 0.6;
      default: return 0.9;
    endcase
  endfunction

  // samples while EN is low, the last just before it rises
  task automatic hold_low(input int k, input realtime low_time);
    realtime fall;
    fall = $realtime;
    for (int i = 0; i < LOW_SAMPLES - 1; i++) begin
      #(fall + low_fraction(i) * low_time - $realtime);
      sample(k, "EN low");
    end
    #(fall + low_time - 0.01 - $realtime);
    sample(k, "EN low, just before it rises");
    #0.01;
  endtask

  // The detector's latch is reset by EN, so det is low when EN rises and trips later.
  task automatic after_rise(input int k);
    det_toggling[k] = 1'b0;
    det[k] = 1'b0;
    en[k] = 1'b1;
    #0.1 sample(k, "just after EN rose");
    if (clock_on[k] !== 1'b1) #3 clock_on[k] = 1'b1;
    repeat (8) begin
      @(posedge ckdiv[k]);
      #0.1 sample(k, "rising ckdiv edge after EN rose");
      @(negedge ckdiv[k]);
      #0.1 sample(k, "falling ckdiv edge after EN rose");
    end
    det[k] = 1'b1;
    repeat (EDGE_SAMPLES) begin
      @(posedge ckdiv[k]);
      #0.1 sample(k, "rising ckdiv edge with det high");
    end
    done[k] = 1'b1;
  endtask

  // case 0: EN falls while ckdiv and det are still unknown; ckdiv starts later
  initial begin
    #2 en[0] = 1'b0;
    fork
      hold_low(0, 40);
      #10 clock_on[0] = 1'b1;
    join
    after_rise(0);
  end

  // case 1: ckdiv and det toggle while EN is unknown, then EN falls in a high ckdiv phase
  initial begin
    #1;
    clock_on[1] = 1'b1;
    det_toggling[1] = 1'b1;
    #20;
    @(posedge ckdiv[1]);
    #0.5 en[1] = 1'b0;
    hold_low(1, 30);
    after_rise(1);
  end

  // case 2: EN falls before anything moves, and ckdiv stays unknown until EN has risen
  initial begin
    #0.5 en[2] = 1'b0;
    hold_low(2, 20);
    after_rise(2);
  end

  // case 3: ckdiv runs while EN is unknown, then EN low for 1 ns between two edges
  initial begin
    #1;
    det[3] = 1'b0;
    clock_on[3] = 1'b1;
    #16;
    @(negedge ckdiv[3]);
    #0.3 en[3] = 1'b0;
    hold_low(3, 1);
    after_rise(3);
  end

  initial begin
    int missing;
    wait (done === {CASES{1'b1}});
    missing = 0;
    for (int k = 0; k < CASES; k++) begin
      if (case_samples[k] < MIN_SAMPLES) missing += MIN_SAMPLES - case_samples[k];
    end
    if (missing > 0) $display("note: %0d samples were not taken, and count as unknown", missing);
    $display("note: %0d cases from unknown flops, %0d samples of clk_en and ready after EN fell", CASES, samples);
    $display("reset_unknowns = %0d", unknowns + missing);
    $finish;
  end

  initial begin
    #(WATCHDOG);
    $display("note: the reset test did not finish within %0.0f ns, so every case counts as unknown", WATCHDOG);
    $display("reset_unknowns = %0d", unknowns + CASES * MIN_SAMPLES);
    $finish;
  end

endmodule
