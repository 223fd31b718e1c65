// Wake-up sequencer that raises ready a fixed number of clocks after pd falls.
module wake #(
  parameter int WAKE_CYCLES = 10  // 1 to 14
) (
  input  logic clk,
  input  logic pd,     // asynchronous, high is power-down
  input  logic cmp,
  output logic dout,
  output logic ready
);

  if (WAKE_CYCLES < 1 || WAKE_CYCLES > 14)
    $error("WAKE_CYCLES must lie within the LFSR period");

  // LFSR STEP
  function automatic logic [3:0] lfsr_next(logic [3:0] state);
    return {state[2:0], ~(state[3] ^ state[2])};
  endfunction

  function automatic logic [3:0] lfsr_after(int steps);
    logic [3:0] state = '0;
    for (int i = 0; i < steps; i++)
      state = lfsr_next(state);
    return state;
  endfunction

  localparam logic [3:0] LAST = lfsr_after(WAKE_CYCLES);

  logic       clk_gated;
  logic [1:0] sync;
  logic       run;
  logic [3:0] count;

  // CLOCK GATE
  // Every flop takes the falling edge of clk, so ready and dout settle half a
  // period before the rising edge on which the controller reads them.
  // pd gates the clock asynchronously. A late release can shorten the phase
  // before the first falling edge, and only the first synchroniser flop has
  // a new value to capture at that edge.
  assign clk_gated = clk & ~pd;

  // RESET SYNCHRONISER
  always_ff @(negedge clk_gated or posedge pd) begin
    if (pd) sync <= '0;
    else    sync <= {sync[0], 1'b1};
  end

  assign run = sync[1];

  // WAKE COUNTER
  // An XNOR LFSR replaces a binary counter to save the incrementer. It runs
  // on after the terminal state, which is harmless because ready is sticky.
  always_ff @(negedge clk_gated or negedge run) begin
    if (!run) count <= '0;
    else      count <= lfsr_next(count);
  end

  // READY AND OUTPUT
  // pd resets ready directly. When pd rises with clk high the gated clock
  // falls at once, and run would clear too late to stop that edge.
  always_ff @(negedge clk_gated or posedge pd) begin
    if (pd)                 ready <= 1'b0;
    else if (count == LAST) ready <= 1'b1;
  end

  assign dout = cmp & ready;

endmodule
