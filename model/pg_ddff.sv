`timescale 1ps/1fs

// q0 takes the decision at each rising clock edge, q1 the one at the falling edge before it, both on the rise
module pg_ddff (
  input logic ck,
  input logic d,
  output logic q0,
  output logic q1
);
  logic falling;

  initial {q0, q1, falling} = 0;

  always @(negedge ck) falling <= d;

  always @(posedge ck) begin
    q0 <= d;
    q1 <= falling;
  end

endmodule
