// Wake sequencer: the bias starts at the enable edge and ready follows a synchronised count.

module wake_seq #(
  parameter int PRECHARGE_CYCLES = 3
) (
  input  logic clk,
  input  logic rst_n,
  input  logic enable,
  output logic sleep_n,
  output logic precharge,
  output logic ready
);

  // A low level of enable or rst_n long enough to reset the flops clears every flop, so every wake
  // runs a full precharge; a shorter drop can be filtered, and ready then stays high
  logic awake_n;
  assign awake_n = enable & rst_n;

  // Clock gate: the kit cell in synthesis, a latch and an AND in simulation.
  // It closes once the precharge is done, so no flop toggles while the amplifier receives.
  logic done;
  logic gate_enable;
  logic gclk;
  assign gate_enable = awake_n & ~done;
`ifdef SYNTHESIS
  sg13g2_lgcp_1 u_clock_gate (
    .GATE(gate_enable),
    .CLK (clk),
    .GCLK(gclk)
  );
`else
  logic gate_latched;
  always_latch begin
    if (!clk) gate_latched = gate_enable;
  end
  assign gclk = clk & gate_latched;
`endif

  // One shift chain of 2 + PRECHARGE_CYCLES flops: the first two are the
  // synchroniser of the clear's release, the rest a thermometer counter of
  // the precharge cycles.  Its last flop ends the precharge; each flop
  // changes once a wake, so nothing decoded from it can glitch.
  localparam int N = 2 + PRECHARGE_CYCLES;
  logic [N-1:0] chain;
  always_ff @(posedge gclk or negedge awake_n) begin
    if (!awake_n) chain <= '0;
    else          chain <= {chain[N-2:0], 1'b1};
  end

  assign done = chain[N-1];

  // Gated by awake_n as well, so the outputs fall at the drop of enable or
  // rst_n without waiting for the clear to reach the flops, and stay known
  // while asleep.  Each output has one input changing at a time: no glitch.
  assign sleep_n   = awake_n;
  assign precharge = awake_n & ~done;
  assign ready     = awake_n & done;

endmodule
