module pg_sequencer #(
  parameter int FLL_TIMEOUT = 131072,
  parameter int TRIM_TIMEOUT = 131072,
  parameter int CTLE_TIMEOUT = 131072
) (
  input  logic       refclk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       acquired,
  input  logic       fll_fail_in,
  input  logic       trimmed,
  input  logic       trim_sat_in,
  input  logic       ctle_done,
  input  logic       ctle_fail_in,
  output logic       fll_acquire,
  output logic       trim_start,
  output logic       ctle_start,
  output logic       stop,
  output logic       busy,
  output logic       locked,
  output logic       fll_fail,
  output logic       trim_sat,
  output logic       ctle_fail,
  output logic       timeout,
  output logic [2:0] step
);

  localparam logic [2:0] STEP_IDLE = 3'd0;
  localparam logic [2:0] STEP_FLL = 3'd1;
  localparam logic [2:0] STEP_TRIM = 3'd2;
  localparam logic [2:0] STEP_CTLE = 3'd3;
  localparam logic [2:0] STEP_LOCKED = 3'd4;

  typedef enum logic [2:0] {S_IDLE, S_FLL, S_TRIM, S_CTLE, S_LOCKED, S_FAILED} state_t;

  state_t      state;
  logic [17:0] timer;

  assign busy = state == S_FLL || state == S_TRIM || state == S_CTLE;
  assign locked = state == S_LOCKED;

  always_ff @(posedge refclk or negedge rst_n)
    if (!rst_n) begin
      state <= S_IDLE;
      step <= STEP_IDLE;
      timer <= '0;
      fll_acquire <= 1'b0;
      trim_start <= 1'b0;
      ctle_start <= 1'b0;
      stop <= 1'b0;
      fll_fail <= 1'b0;
      trim_sat <= 1'b0;
      ctle_fail <= 1'b0;
      timeout <= 1'b0;
    end else begin
      fll_acquire <= 1'b0;
      trim_start <= 1'b0;
      ctle_start <= 1'b0;
      stop <= 1'b0;
      timer <= timer + 18'd1;

      // failures stay until the next start. The flags of the last run clear on the cycle that a
      // start pulse reaches the fll or the search, so the steps wait out that cycle.
      if (start) begin
        state <= S_FLL;
        step <= STEP_FLL;
        timer <= '0;
        fll_fail <= 1'b0;
        trim_sat <= 1'b0;
        ctle_fail <= 1'b0;
        timeout <= 1'b0;
        fll_acquire <= 1'b1;
      end else if (!fll_acquire && !ctle_start)
        case (state)
          S_FLL:
            if (fll_fail_in) begin
              fll_fail <= 1'b1;
              state <= S_FAILED;
            end else if (acquired) begin
              trim_start <= 1'b1;
              timer <= '0;
              step <= STEP_TRIM;
              state <= S_TRIM;
            end else if (timer == 18'(FLL_TIMEOUT - 1)) begin
              timeout <= 1'b1;
              stop <= 1'b1;
              state <= S_FAILED;
            end

          S_TRIM:
            if (trimmed) begin
              trim_sat <= trim_sat_in;
              ctle_start <= 1'b1;
              timer <= '0;
              step <= STEP_CTLE;
              state <= S_CTLE;
            end else if (timer == 18'(TRIM_TIMEOUT - 1)) begin
              timeout <= 1'b1;
              stop <= 1'b1;
              state <= S_FAILED;
            end

          // the fll keeps tracking through the search and after a ctle failure
          S_CTLE:
            if (ctle_done) begin
              if (ctle_fail_in) begin
                ctle_fail <= 1'b1;
                state <= S_FAILED;
              end else begin
                step <= STEP_LOCKED;
                state <= S_LOCKED;
              end
            end else if (timer == 18'(CTLE_TIMEOUT - 1)) begin
              timeout <= 1'b1;
              stop <= 1'b1;
              state <= S_FAILED;
            end

          default: ;
        endcase
    end

endmodule
