`timescale 1ns / 1ps

// d_cosim maps ports by order, so the logic is wrapped in one input and one output vector
module enkir_trim_cosim (
  input  logic [3:0] pins_in,
  output logic [10:0] pins_out
);

  enkir_trim logic_core (
    .clk    (pins_in[3]),
    .rst_n  (pins_in[2]),
    .cmp    (pins_in[1]),
    .pd     (pins_in[0]),
    .hold   (pins_out[10]),
    .inject (pins_out[9]),
    .sample (pins_out[8]),
    .done   (pins_out[7]),
    .trim   (pins_out[6:0])
  );

endmodule
