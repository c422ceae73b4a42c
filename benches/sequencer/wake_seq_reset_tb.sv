`timescale 1ns / 1ps

module wake_seq_reset_tb;

  localparam int PRECHARGE_CYCLES = 3;
  localparam int RELEASE_EDGES = 2 + PRECHARGE_CYCLES;
  localparam real PERIOD = 16.026;           // 62.4 MHz
  localparam real HALF_PERIOD = PERIOD / 2;
  localparam real SAMPLE_STEP = 0.05;
  localparam int LISTED = 20;                // unknown samples printed as FAIL lines

  // Power-up: both inputs high and the clock stopped, so every flop and the clock gate stay unknown.
  logic clk, rst_n, enable;
  logic clock_on = 1'b0;
  initial begin
    clk = 1'b0;
    rst_n = 1'b1;
    enable = 1'b1;
  end
  wire sleep_n, precharge, ready;

`ifdef GATE_LEVEL
  wake_seq dut (                             // the netlist of kit cells, built for PRECHARGE_CYCLES = 3
`else
  wake_seq #(.PRECHARGE_CYCLES(PRECHARGE_CYCLES)) dut (
`endif
    .clk(clk), .rst_n(rst_n), .enable(enable),
    .sleep_n(sleep_n), .precharge(precharge), .ready(ready)
  );

  always begin
    wait (clock_on);
    #(HALF_PERIOD) clk = ~clk;
  end

  // SAMPLING
  // Every output is sampled on a fixed grid and just after each of its changes, from the first reset on.
  logic watching = 1'b0;
  int samples = 0;
  int unknown_outputs = 0;
  int unknown_before_reset = 0;
  string state_name = "power-up";

  task automatic sample(input string cause);
    logic unknown;
    unknown = (^{sleep_n, precharge, ready}) === 1'bx;   // Icarus 13 gives $isunknown of a concatenation as 1
    if (!watching) begin
      if (unknown) unknown_before_reset++;
    end else begin
      samples++;
      if (unknown) begin
        unknown_outputs++;
        if (unknown_outputs <= LISTED)
          $display("FAIL %0.3f ns, %s, %s: rst_n=%b enable=%b sleep_n/precharge/ready %b%b%b",
                   $realtime, state_name, cause, rst_n, enable, sleep_n, precharge, ready);
      end
    end
  endtask

  always #(SAMPLE_STEP) sample("grid");

  always @(sleep_n or precharge or ready) #0.001 sample("output change");

  // STIMULUS HELPERS
  task automatic at_phase(input real phase);
    @(posedge clk);
    #(phase);
  endtask

  // Brings the sequencer to a state: -1 asleep, 0 to RELEASE_EDGES - 1 edges into the
  // precharge, RELEASE_EDGES ready.
  task automatic enter(input int edges);
    at_phase(1.0);
    enable = 1'b0;
    repeat (2) @(posedge clk);
    if (edges < 0) begin
      state_name = "sleep";
    end else begin
      at_phase(3.0);
      enable = 1'b1;
      repeat (edges) @(posedge clk);
      if (edges < RELEASE_EDGES) $sformat(state_name, "precharge after %0d edges", edges);
      else                       state_name = "ready";
    end
  endtask

  // A pulse of rst_n, optionally with enable dropped inside it and raised after the release.
  task automatic reset_pulse(input real phase, input real width, input bit drop_enable);
    bit was_enabled;
    was_enabled = enable;
    at_phase(phase);
    rst_n = 1'b0;
    if (drop_enable) begin
      #(width / 2) enable = 1'b0;
      #(width / 2) rst_n = 1'b1;
      #2.0 enable = was_enabled;
    end else begin
      #(width) rst_n = 1'b1;
    end
    repeat (RELEASE_EDGES + 3) @(posedge clk);
  endtask

  // SEQUENCE
  real phases[2] = '{2.0, 10.0};             // clock high, clock low
  real widths[2] = '{0.3, 40.0};

  initial begin
    // Reset from power-up, first with the clock stopped
    #2.0;
    rst_n = 1'b0;
    #0.001 watching = 1'b1;
    #5.0 clock_on = 1'b1;
    #(3 * PERIOD) rst_n = 1'b1;
    repeat (RELEASE_EDGES + 3) @(posedge clk);

    for (int edges = -1; edges <= RELEASE_EDGES; edges++)
      foreach (phases[i])
        foreach (widths[j])
          for (int drop_enable = 0; drop_enable < 2; drop_enable++) begin
            enter(edges);
            reset_pulse(phases[i], widths[j], drop_enable[0]);
          end

    $display("samples = %0d", samples);
    $display("unknown_before_reset = %0d", unknown_before_reset);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
