// Self-check of wake_seq against a reference model over enable drops, re-enables and resets.

// Run (from the project root):
//   iverilog -g2012 -o build/seq/seq_rtl_check.vvp tests/cases/seq_rtl_check.sv rtl/wake_seq.sv
//   vvp -n build/seq/seq_rtl_check.vvp
// It prints checks, unknown_outputs and failures as `name = number`.
// With -DGATE_LEVEL it checks build/seq/wake_seq_cells.v instead, on the
// kit's Verilog cell models (make -f mk/seq.mk seq-check-cells).
//
// Reference model: awake = enable & rst_n; ready must rise at the
// (2 + PRECHARGE_CYCLES)-th rising clock edge after awake rises and stay high
// while awake stays high; sleep_n = awake; precharge = awake & ~ready; the
// gated clock never rises while awake is low.  Stimulus edges keep at least
// 50 ps from clock edges, so the zero-delay model has no races.
`timescale 1ns / 1ps

module seq_rtl_check;

  localparam int P = 3;
  localparam real TCLK = 16.026;     // 62.4 MHz
  localparam int RELEASE_EDGES = 2 + P;

  // Driven from an initial block, so that the asynchronous clear sees an edge at time 0.
  logic clk, rst_n, enable;
  initial begin
    clk = 1'b0;
    rst_n = 1'b0;
    enable = 1'b0;
  end
  wire sleep_n, precharge, ready;

`ifdef GATE_LEVEL
  wake_seq dut (                     // the synthesised netlist, built for P = 3
`else
  wake_seq #(.PRECHARGE_CYCLES(P)) dut (
`endif
    .clk(clk), .rst_n(rst_n), .enable(enable),
    .sleep_n(sleep_n), .precharge(precharge), .ready(ready)
  );

  always #(TCLK / 2) clk = ~clk;

  // Reference model.
  wire awake = enable & rst_n;
  int  edges = 0;
  real t_awake = 0.0;
  always @(posedge clk) if (awake === 1'b1) edges <= edges + 1;
  always @(awake) begin
    edges = 0;
    if (awake === 1'b1) t_awake = $realtime;
  end
  wire exp_ready = (awake === 1'b1) && (edges >= RELEASE_EDGES);

  int checks = 0, failures = 0, unknowns = 0;

  task automatic check(input string where);
    checks++;
    if ((^{sleep_n, precharge, ready}) === 1'bx) begin
      unknowns++;
      failures++;
      $display("FAIL %0t %s: unknown outputs %b%b%b", $time, where, sleep_n, precharge, ready);
    end else if (sleep_n !== awake || ready !== exp_ready || precharge !== (awake & ~exp_ready)) begin
      failures++;
      $display("FAIL %0t %s: awake=%b edges=%0d sleep_n=%b precharge=%b ready=%b (expected ready %b)",
               $time, where, awake, edges, sleep_n, precharge, ready, exp_ready);
    end
  endtask

  // Check shortly after every clock edge and every change at either side.
  always @(clk) #0.5 check("clock");
  always @(awake or sleep_n or precharge or ready) #0.005 check("event");

  // Release time of every rise of ready, and no second rise within one wake.
  int rises_this_wake = 0;
  always @(awake) rises_this_wake = 0;
  always @(posedge ready) begin
    real dt;
    dt = $realtime - t_awake;
    rises_this_wake++;
    if (dt < 64.0 || dt > 96.0 || rises_this_wake > 1) begin
      failures++;
      $display("FAIL %0t ready rose %.3f ns after the wake (rise %0d of this wake)", $time, dt, rises_this_wake);
    end
  end

  // A sleeping macro clocks nothing.
  always @(posedge dut.gclk) if (awake !== 1'b1) begin
    failures++;
    $display("FAIL %0t gated clock rose while asleep", $time);
  end

  // Stimulus helpers.
  task automatic at_phase(input real phase);
    @(posedge clk);
    #(phase);
  endtask

  task automatic wait_ready(input string where);
    fork : wr
      begin @(posedge ready); disable wr; end
      begin #(8 * TCLK); failures++; $display("FAIL %0t %s: no ready", $time, where); disable wr; end
    join
    repeat (2) @(posedge clk);
  endtask

  task automatic drop_enable(input real width);
    enable = 1'b0;
    #(width);
    enable = 1'b1;
  endtask

  task automatic pulse_reset(input real width);
    rst_n = 1'b0;
    #(width);
    rst_n = 1'b1;
  endtask

  real phases[] = '{0.3, 2.0, 5.0, 8.3, 12.0, 15.7};
  real widths[] = '{0.1, 1.0, 5.0, 20.0, 40.0};

  initial begin
    // Reset at power-up, with enable low; the outputs must be known at once.
    #1 check("power-up");
    at_phase(3.0);
    rst_n = 1'b1;
    repeat (3) @(posedge clk);

    foreach (phases[i]) begin
      foreach (widths[j]) begin
        // Wake, then drop enable after ready.
        at_phase(phases[(i + j) % phases.size()]);
        enable = 1'b1;
        wait_ready("wake");
        at_phase(phases[i]);
        drop_enable(widths[j]);
        wait_ready("drop after ready");

        // Drop enable during the precharge, 1 to 4 edges after the wake.
        at_phase(phases[i]);
        drop_enable(widths[j]);
        repeat (1 + (i + j) % 4) @(posedge clk);
        #(phases[j]);
        drop_enable(widths[j]);
        wait_ready("re-enable during precharge");

        // rst_n during operation, then during the precharge.
        at_phase(phases[i]);
        pulse_reset(widths[j]);
        repeat (1 + (i + j) % 4) @(posedge clk);
        #(phases[j]);
        pulse_reset(widths[j]);
        wait_ready("rst_n during operation");

        // Sleep for a few cycles.
        at_phase(phases[j]);
        enable = 1'b0;
        repeat (4) @(posedge clk);
      end
    end

    #(2 * TCLK);
    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknowns);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
