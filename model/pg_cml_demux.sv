`timescale 1ps/1fs

// q0 samples on the rising edge, q1 on the falling edge and is retimed to the rising one
module pg_cml_demux (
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
