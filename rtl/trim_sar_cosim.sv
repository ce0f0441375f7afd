`timescale 1ns/1ps

// d_cosim maps its first listed input to pins_in[4] and its first listed output to pins_out[7]
// pins_in  = {clk, rst_n, trim_en, bypass, cmp}
// pins_out = {cmp_clk, range_end, done, code[4:0]}
module trim_sar_cosim (
  input  logic [4:0] pins_in,
  output logic [7:0] pins_out
);

  trim_sar core (
    .clk      (pins_in[4]),
    .rst_n    (pins_in[3]),
    .trim_en  (pins_in[2]),
    .bypass   (pins_in[1]),
    .cmp      (pins_in[0]),
    .cmp_clk  (pins_out[7]),
    .range_end(pins_out[6]),
    .done     (pins_out[5]),
    .code     (pins_out[4:0])
  );

endmodule
