`timescale 1ps/1fs

// toggles on the rising edge of its clock; load presets it when the model leaves an idle stretch
module pg_cml_div2 (
  input logic ck,
  input logic load,
  input logic load_value,
  output logic out
);
  initial out = 0;

  always @(posedge ck or posedge load)
    if (load) out <= load_value;
    else out <= ~out;

endmodule
