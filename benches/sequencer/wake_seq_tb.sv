`timescale 1ns / 1ps

module wake_seq_tb;

  localparam int PRECHARGE_CYCLES = 3;
  localparam int RELEASE_EDGES = 2 + PRECHARGE_CYCLES;
  localparam realtime PERIOD = 16.026;       // 62.4 MHz
  localparam realtime HALF_PERIOD = PERIOD / 2;
  localparam realtime SETTLE = 0.005;        // compare this long after each event
  localparam realtime GUARD = 0.05;          // random input edges keep this far from a rising clock edge
  localparam int RANDOM_EVENTS = 20000;
  localparam int unsigned SEED = 32'h62e4_0003;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic enable = 1'b0;
  wire  sleep_n, precharge, ready;

  wake_seq #(.PRECHARGE_CYCLES(PRECHARGE_CYCLES)) dut (
    .clk(clk), .rst_n(rst_n), .enable(enable),
    .sleep_n(sleep_n), .precharge(precharge), .ready(ready)
  );

  always #(HALF_PERIOD) clk = ~clk;

  // REFERENCE MODEL
  // Ready is due at the RELEASE_EDGES-th rising clock edge after enable and rst_n are both high.
  wire awake = enable & rst_n;
  int clock_edges = 0;
  int edges_at_wake = 0;

  always @(posedge clk) clock_edges++;
  always @(posedge awake) edges_at_wake = clock_edges;

  function automatic logic [2:0] expected();
    logic due;
    due = awake && (clock_edges - edges_at_wake >= RELEASE_EDGES);
    return {awake, awake && !due, due};
  endfunction

  // COMPARISON
  int checks = 0;
  int failures = 0;
  int ready_rises = 0;
  int random_events = 0;

  task automatic compare(input string cause);
    logic [2:0] want;
    want = expected();
    checks++;
    if ({sleep_n, precharge, ready} !== want) begin
      failures++;
      $display("FAIL %0.3f ns after %s: enable=%b rst_n=%b edges=%0d sleep_n/precharge/ready %b%b%b, expected %b",
               $realtime, cause, enable, rst_n, clock_edges - edges_at_wake,
               sleep_n, precharge, ready, want);
    end
  endtask

  always @(clk) begin
    #(SETTLE);
    compare("clock edge");
  end

  always @(enable or rst_n) begin
    #(SETTLE);
    compare("input change");
  end

  always @(sleep_n or precharge or ready) begin
    #(SETTLE);
    compare("output change");
  end

  always @(posedge ready) ready_rises++;

  // No flop may be clocked while ready is high. ready is read before the edge's own update.
  int gated_edges_in_ready = 0;

  always @(posedge dut.gclk) begin
    if (ready) begin
      gated_edges_in_ready++;
      failures++;
      $display("FAIL %0.3f ns: gated clock edge while ready", $realtime);
    end
  end

  // STIMULUS HELPERS
  task automatic at_phase(input realtime phase);
    @(posedge clk);
    #(phase);
  endtask

  task automatic until_ready();
    repeat (RELEASE_EDGES + 2) @(posedge clk);
  endtask

  task automatic go_to_sleep();
    at_phase(1.0);
    enable = 1'b0;
    repeat (2) @(posedge clk);
  endtask

  task automatic drop(input bit reset, input realtime width);
    if (reset) rst_n = 1'b0;
    else       enable = 1'b0;
    #(width);
    rst_n = 1'b1;
    enable = 1'b1;
  endtask

  // Wake 2 ns after a clock edge, let the given number of rising edges pass, then drop at phase
  task automatic drop_in_precharge(input bit reset, input int edges, input realtime phase,
                                   input realtime width);
    go_to_sleep();
    at_phase(2.0);
    enable = 1'b1;
    repeat (edges) @(posedge clk);
    #(phase);
    drop(reset, width);
    until_ready();
  endtask

  // RANDOM SEQUENCE
  int unsigned state = SEED;

  function automatic int unsigned next_random();
    state ^= state << 13;
    state ^= state >> 17;
    state ^= state << 5;
    return state;
  endfunction

  function automatic realtime uniform(input realtime low, input realtime high);
    return low + (high - low) * real'(next_random() % 1000000) / 1000000.0;
  endfunction

  // Short glitches, drops of a few clock periods, and holds long enough for ready.
  function automatic realtime random_hold();
    int unsigned pick;
    pick = next_random() % 100;
    if (pick < 30)      return uniform(0.1, 3.0);
    else if (pick < 60) return uniform(3.0, 50.0);
    else                return uniform(50.0, 150.0);
  endfunction

  // Steps off a rising clock edge, so that the model and the DUT cannot disagree on a tie.
  task automatic hold(input realtime width);
    realtime now, since_edge;
    #(width);

    // Copied before any arithmetic, because $realtime * 1000.0 read 8000 at 8.013 ns in Verilator 5.046.
    now = $realtime;
    since_edge = now - HALF_PERIOD - PERIOD * $floor((now - HALF_PERIOD) / PERIOD);
    if (now >= HALF_PERIOD && since_edge < GUARD) #(2 * GUARD);
    else if (now >= HALF_PERIOD && since_edge > PERIOD - GUARD) #(3 * GUARD);
  endtask

  // SEQUENCE
  realtime phases[4] = '{0.5, 4.0, 8.0, 12.0};
  realtime widths[4] = '{1.0, 5.0, 20.0, 40.0};

  initial begin
    // Power-up in reset, then a first wake
    #3.0;
    rst_n = 1'b1;
    at_phase(3.0);
    enable = 1'b1;
    until_ready();

    for (int reset = 0; reset < 2; reset++) begin
      foreach (phases[i]) begin
        foreach (widths[j]) begin
          // Drop after ready
          at_phase(phases[i]);
          drop(reset[0], widths[j]);
          until_ready();

          // Drop before the first edge and after each edge of the precharge
          for (int edges = 0; edges < RELEASE_EDGES; edges++)
            drop_in_precharge(reset[0], edges, phases[i], widths[j]);
        end
      end
    end

    // Enable rising while rst_n is held low, then the release of rst_n
    go_to_sleep();
    at_phase(4.0);
    rst_n = 1'b0;
    #5.0 enable = 1'b1;
    #30.0 rst_n = 1'b1;
    until_ready();

    for (int n = 0; n < RANDOM_EVENTS; n++) begin
      hold(random_hold());
      if (rst_n ? next_random() % 100 < 15 : next_random() % 100 < 70) rst_n = ~rst_n;
      else                                                            enable = ~enable;
      random_events++;
    end
    #(4 * PERIOD);

    $display("checks = %0d", checks);
    $display("ready_rises = %0d", ready_rises);
    $display("random_events = %0d", random_events);
    $display("gated_edges_in_ready = %0d", gated_edges_in_ready);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
