`timescale 1ps/1fs

module tb_reset;

  logic         refclk = 1'b0;
  logic         wclk = 1'b0;
  logic         fll_clk = 1'b0;
  logic         rst_n = 1'b0;
  logic [63:0]  word = '0;
  logic         idle = 1'b1;
  logic [3:0]   addr = 4'd1;
  logic [7:0]   wdata = '0;
  logic         wr = 1'b0;

  logic [7:0]   rdata;
  logic [1:0]   band;
  logic [5:0]   dac;
  logic [5:0]   trim;
  logic [2:0]   ctle_code;
  logic [3:0]   dcc_trim;
  logic [4:0]   d_trim;
  logic [7:0]   status;
  logic         hclk;
  logic [127:0] data;

  // three unrelated clocks
  always #4000 refclk = ~refclk;
  always #2000 wclk = ~wclk;
  always #4050 fll_clk = ~fll_clk;

  pg_logic dut (
    .refclk       (refclk),
    .rst_n        (rst_n),
    .fll_clk      (fll_clk),
    .wclk         (wclk),
    .word         (word),
    .idle         (idle),
    .addr         (addr),
    .wdata        (wdata),
    .wr           (wr),
    .rdata        (rdata),
    .band         (band),
    .dac          (dac),
    .trim         (trim),
    .ctle_code    (ctle_code),
    .dcc_trim     (dcc_trim),
    .d_trim       (d_trim),
    .status       (status),
    .hclk         (hclk),
    .data         (data)
  );

  // unknown bits of every output, the worst sample kept
  int worst = 0;

  function automatic int unknown_bits(input logic [255:0] value, input int width);
    unknown_bits = 0;
    for (int i = 0; i < width; i++)
      if ($isunknown(value[i]))
        unknown_bits++;
  endfunction

  task automatic sample(input string when);
    int count;
    count = unknown_bits(256'(rdata), 8) + unknown_bits(256'(band), 2) + unknown_bits(256'(dac), 6)
            + unknown_bits(256'(trim), 6) + unknown_bits(256'(ctle_code), 3) + unknown_bits(256'(dcc_trim), 4)
            + unknown_bits(256'(d_trim), 5) + unknown_bits(256'(status), 8) + unknown_bits(256'(hclk), 1)
            + unknown_bits(256'(data), 128);
    $display("tb: sample %s unknown %0d", when, count);
    if (count > worst)
      worst = count;
  endtask

  initial begin
    #100000;
    sample("in_reset");
    rst_n = 1'b1;
    @(posedge refclk);
    #1;
    sample("released");
    for (int a = 0; a < 16; a++) begin
      @(negedge refclk);
      addr = 4'(a);
      #1;
      sample($sformatf("register_%0d", a));
    end
    #2000000;
    sample("after_2us");
    $display("tb: unknown_outputs %0d", worst);
    $finish;
  end

endmodule
