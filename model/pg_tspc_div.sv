`timescale 1ps/1fs

// clk over 8 on its falling edges; wclk lags by the retiming stage and buffers
module pg_tspc_div (
  input logic clk,
  input logic load,
  input logic [1:0] load_count,
  input logic load_wclk,
  output logic wclk
);
  localparam real DELAY_PS = 250;

  logic [1:0] count;

  initial begin
    count = 0;
    wclk = 0;
  end

  always @(negedge clk or posedge load)
    if (load) begin
      count <= load_count;
      wclk <= load_wclk;
    end else begin
      count <= count + 1;
      if (count == 3) wclk <= #(DELAY_PS) ~wclk;
    end

endmodule
