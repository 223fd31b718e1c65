// Reference model of the wake-up sequencer that counts falling clk edges in binary.
module wake_model #(
  parameter int WAKE_CYCLES = 10
) (
  input  logic clk,
  input  logic pd,
  input  logic cmp,
  output logic dout,
  output logic ready
);

  // Two synchroniser edges, WAKE_CYCLES counting edges, then the edge that
  // registers ready.
  localparam int READY_EDGE = WAKE_CYCLES + 3;

  int edges;  // falling clk edges taken since pd fell

  // pd rising with clk high gates the clock low, which the sequencer takes
  // as a falling edge. The clear by pd wins over it, so that edge needs no
  // case of its own here.
  always @(negedge clk or posedge pd) begin
    if (pd)                      edges <= 0;
    else if (edges < READY_EDGE) edges <= edges + 1;
  end

  assign ready = !pd && edges >= READY_EDGE;
  assign dout  = cmp && ready;

endmodule
