module pg_gearbox (
  input  logic         wclk,
  input  logic         rst_n,
  input  logic [63:0]  word,
  output logic [63:0]  word_q,
  output logic         hclk,
  output logic [127:0] data
);

  logic [63:0] first_half;

  // the word latch moves on the falling edge, so the rising edge sees a settled word
  always_ff @(posedge wclk or negedge rst_n)
    if (!rst_n)
      word_q <= '0;
    else
      word_q <= word;

  // hclk is wclk over two, and data moves on its falling edge
  always_ff @(posedge wclk or negedge rst_n)
    if (!rst_n) begin
      hclk <= 1'b0;
      first_half <= '0;
      data <= '0;
    end else begin
      hclk <= ~hclk;
      if (!hclk)
        first_half <= word_q;
      else
        data <= {word_q, first_half};
    end

endmodule
