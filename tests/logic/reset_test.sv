`timescale 1ns / 1ps

module reset_test;

  localparam real PERIOD_NS  = 500.0;
  localparam real LOW_NS     = 5 * PERIOD_NS;
  localparam real RELEASE_NS = 10 * PERIOD_NS;

  localparam int CLOCKS = 4;
  localparam int CMPS   = 3;
  localparam int WIDTH  = 11;

  // the system holds rst_n low from power-up; it is unknown until the supplies come up
  logic rst_n;

  logic running_clock;
  logic toggling_cmp;
  integer seed = 31;

  initial begin
    running_clock = 1'bx;
    #(PERIOD_NS / 5.0) running_clock = 1'b0;
    forever #(PERIOD_NS / 2.0) running_clock = ~running_clock;
  end

  initial begin
    toggling_cmp = 1'bx;
    forever #(PERIOD_NS * 0.37) toggling_cmp = $random(seed);
  end

  // clock running, stopped low, stopped high, undriven; cmp unknown, floating, toggling
  wire [WIDTH-1:0] outputs [CLOCKS * CMPS];

  for (genvar c = 0; c < CLOCKS; c++) begin : clock_case
    for (genvar m = 0; m < CMPS; m++) begin : cmp_case
      wire clk = c == 0 ? running_clock : c == 1 ? 1'b0 : c == 2 ? 1'b1 : 1'bz;
      wire cmp = m == 0 ? 1'bx : m == 1 ? 1'bz : toggling_cmp;

      enkir_trim dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .cmp    (cmp),
        .hold   (outputs[c * CMPS + m][10]),
        .inject (outputs[c * CMPS + m][9]),
        .sample (outputs[c * CMPS + m][8]),
        .done   (outputs[c * CMPS + m][7]),
        .trim   (outputs[c * CMPS + m][6:0])
      );
    end
  end

  int unknown_outputs = 0;

  task automatic count_unknown(input string when);
    for (int i = 0; i < CLOCKS * CMPS; i++)
      for (int b = 0; b < WIDTH; b++)
        if (outputs[i][b] !== 1'b0 && outputs[i][b] !== 1'b1) begin
          unknown_outputs++;
          $display("%s: case %0d output bit %0d is %b", when, i, b, outputs[i][b]);
        end
  endtask

  initial begin
    rst_n = 1'bx;
    #(PERIOD_NS / 100.0) rst_n = 1'b0;

    #(LOW_NS) count_unknown("reset held");

    rst_n = 1'b1;
    #(RELEASE_NS) count_unknown("after release");

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
