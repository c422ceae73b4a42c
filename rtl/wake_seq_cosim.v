// Bench wrapper that packs wake_seq's ports into one input and one output vector for ngspice d_cosim.

// vlnggen reorders the ports of the top module, so the ports are packed into
// one input vector and one output vector.  d_cosim maps the first node of
// each XSPICE port list to the vector's most significant bit:
//
//   din  = {enable, rst_n, clk}        a... [enable rst_n clk] [...] model
//   dout = {ready, precharge, sleep_n}  a... [...] [ready precharge sleep_n] model
//
// so the nodes are listed in the order of the concatenations above.
module wake_seq_cosim (
  input  wire [2:0] din,
  output wire [2:0] dout
);

  wake_seq #(.PRECHARGE_CYCLES(3)) u_seq (
    .clk      (din[0]),
    .rst_n    (din[1]),
    .enable   (din[2]),
    .sleep_n  (dout[0]),
    .precharge(dout[1]),
    .ready    (dout[2])
  );

endmodule
