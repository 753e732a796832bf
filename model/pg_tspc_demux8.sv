`timescale 1ps/1fs

// shift register on the falling edge of clk, word latch on the falling edge of wclk, q[0] the oldest bit
module pg_tspc_demux8 (
  input logic clk,
  input logic d,
  input logic wclk,
  output logic [7:0] q
);
  logic [7:0] shift;

  initial begin
    shift = 0;
    q = 0;
  end

  always @(negedge clk) shift <= {shift[6:0], d};

  always @(negedge wclk)
    for (int index = 0; index < 8; index++) q[index] <= shift[7 - index];

endmodule
