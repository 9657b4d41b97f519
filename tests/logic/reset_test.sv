`timescale 1ns / 1ps

module reset_test;

  localparam real PERIOD_NS  = 500.0;
  localparam real LOW_NS     = 5 * PERIOD_NS;
  localparam real RELEASE_NS = 10 * PERIOD_NS;

  localparam int CLOCKS = 4;
  localparam int CMPS   = 3;
  localparam int PDS    = 3;
  localparam int WIDTH  = 11;

  // the system holds rst_n low from power-up; it is unknown until the supplies come up
  logic rst_n;

  // pd is driven from the release on, and may be anything before
  logic pd_driven;

  logic running_clock;
  logic toggling_cmp;
  logic toggling_pd;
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

  initial begin
    toggling_pd = 1'bx;
    forever #(PERIOD_NS * 1.73) toggling_pd = $random(seed);
  end

  // clock running, stopped low, stopped high, undriven; cmp unknown, floating, toggling;
  // pd low, high, toggling once driven
  localparam int CASES = CLOCKS * CMPS * PDS;

  wire [WIDTH-1:0] outputs [CASES];

  for (genvar c = 0; c < CLOCKS; c++) begin : clock_case
    for (genvar m = 0; m < CMPS; m++) begin : cmp_case
      for (genvar p = 0; p < PDS; p++) begin : pd_case
        localparam int INDEX = (c * CMPS + m) * PDS + p;

        wire clk = c == 0 ? running_clock : c == 1 ? 1'b0 : c == 2 ? 1'b1 : 1'bz;
        wire cmp = m == 0 ? 1'bx : m == 1 ? 1'bz : toggling_cmp;
        wire pd  = !pd_driven ? 1'bx : p == 0 ? 1'b0 : p == 1 ? 1'b1 : toggling_pd;

        enkir_trim dut (
          .clk    (clk),
          .rst_n  (rst_n),
          .cmp    (cmp),
          .pd     (pd),
          .hold   (outputs[INDEX][10]),
          .inject (outputs[INDEX][9]),
          .sample (outputs[INDEX][8]),
          .done   (outputs[INDEX][7]),
          .trim   (outputs[INDEX][6:0])
        );
      end
    end
  end

  int unknown_outputs = 0;

  task automatic count_unknown(input string when);
    for (int i = 0; i < CASES; i++)
      for (int b = 0; b < WIDTH; b++)
        if (outputs[i][b] !== 1'b0 && outputs[i][b] !== 1'b1) begin
          unknown_outputs++;
          $display("%s: case %0d output bit %0d is %b", when, i, b, outputs[i][b]);
        end
  endtask

  initial begin
    rst_n = 1'bx;
    pd_driven = 1'b0;
    #(PERIOD_NS / 100.0) rst_n = 1'b0;

    #(LOW_NS) count_unknown("reset held");

    pd_driven = 1'b1;
    rst_n = 1'b1;
    #(RELEASE_NS) count_unknown("after release");

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
