module pg_regs (
  input  logic        refclk,
  input  logic        rst_n,
  input  logic [3:0]  addr,
  input  logic [7:0]  wdata,
  input  logic        wr,
  output logic [7:0]  rdata,
  output logic        start,
  output logic        track,
  output logic        manual,
  output logic [1:0]  band_set,
  output logic [5:0]  dac_set,
  output logic [2:0]  ctle_set,
  output logic [5:0]  trim_set,
  output logic [3:0]  dcc_trim,
  output logic [4:0]  d_trim,
  input  logic [7:0]  status,
  input  logic [2:0]  step,
  input  logic [1:0]  band,
  input  logic [5:0]  dac,
  input  logic [2:0]  ctle_code,
  input  logic [5:0]  trim,
  input  logic [7:0]  clean,
  input  logic        count_enable,
  input  logic        update,
  input  logic [15:0] errors
);

  localparam logic [3:0] CONTROL = 4'd0;
  localparam logic [3:0] STATUS = 4'd1;
  localparam logic [3:0] STEP = 4'd2;
  localparam logic [3:0] BAND = 4'd3;
  localparam logic [3:0] DAC = 4'd4;
  localparam logic [3:0] CTLE = 4'd5;
  localparam logic [3:0] DCC_TRIM = 4'd6;
  localparam logic [3:0] D_TRIM = 4'd7;
  localparam logic [3:0] MAIN_TRIM = 4'd8;
  localparam logic [3:0] ERRORS_LOW = 4'd9;
  localparam logic [3:0] ERRORS_HIGH = 4'd10;
  localparam logic [3:0] CLEAN = 4'd11;

  logic [15:0] error_count;
  logic [16:0] error_sum;

  assign error_sum = {1'b0, error_count} + {1'b0, errors};

  always_ff @(posedge refclk or negedge rst_n)
    if (!rst_n) begin
      start <= 1'b0;
      track <= 1'b1;
      manual <= 1'b0;
      band_set <= 2'd0;
      dac_set <= 6'd32;
      ctle_set <= 3'd0;
      trim_set <= 6'd32;
      dcc_trim <= 4'd8;
      d_trim <= 5'd0;
      error_count <= '0;
    end else begin
      start <= wr && addr == CONTROL && wdata[0];

      if (wr)
        case (addr)
          CONTROL: begin
            track <= wdata[1];
            manual <= wdata[2];
          end
          BAND: band_set <= wdata[1:0];
          DAC: dac_set <= wdata[5:0];
          CTLE: ctle_set <= wdata[2:0];
          DCC_TRIM: dcc_trim <= wdata[3:0];
          D_TRIM: d_trim <= wdata[4:0];
          MAIN_TRIM: trim_set <= wdata[5:0];
          default: ;
        endcase

      // error count, saturating, while locked
      if ((wr && (addr == ERRORS_LOW || addr == ERRORS_HIGH)) || start)
        error_count <= '0;
      else if (update && count_enable)
        error_count <= error_sum[16] ? 16'hffff : error_sum[15:0];
    end

  always_comb
    case (addr)
      CONTROL: rdata = {5'd0, manual, track, 1'b0};
      STATUS: rdata = status;
      STEP: rdata = {5'd0, step};
      BAND: rdata = {6'd0, band};
      DAC: rdata = {2'd0, dac};
      CTLE: rdata = {5'd0, ctle_code};
      DCC_TRIM: rdata = {4'd0, dcc_trim};
      D_TRIM: rdata = {{3{d_trim[4]}}, d_trim};
      MAIN_TRIM: rdata = {2'd0, trim};
      ERRORS_LOW: rdata = error_count[7:0];
      ERRORS_HIGH: rdata = error_count[15:8];
      CLEAN: rdata = clean;
      default: rdata = 8'd0;
    endcase

endmodule
