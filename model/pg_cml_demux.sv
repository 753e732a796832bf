`timescale 1ps/1fs

// q0 samples on the rising edge, q1 on the falling edge and is retimed to the rising one, as in the ddff
module pg_cml_demux (
  input logic ck,
  input logic d,
  output logic q0,
  output logic q1
);
  pg_ddff stage (.ck(ck), .d(d), .q0(q0), .q1(q1));

endmodule
