`include "disciplines.vams"

module enkir_va(in, level, vss, vdd, d0, d1, d2, d3, d4, d5);
  inout in, vss;
  output level;
  input vdd, d0, d1, d2, d3, d4, d5;
  electrical in, level, vss, vdd, d0, d1, d2, d3, d4, d5;

  // z and r in ohm, rout is R (r and R would clash in a case-blind simulator)
  parameter real z = 10e3 from (0:inf);
  parameter real r = 0 from [0:inf);
  parameter real rout = 1e15 exclude 0;
  parameter real c = 0 from [0:inf);
  parameter real vx = 1.5;

  // current gain per code
  parameter real k0 = 0, k1 = 0, k2 = 0, k3 = 0, k4 = 0, k5 = 0, k6 = 0, k7 = 0;
  parameter real k8 = 0, k9 = 0, k10 = 0, k11 = 0, k12 = 0, k13 = 0, k14 = 0, k15 = 0;
  parameter real k16 = 0, k17 = 0, k18 = 0, k19 = 0, k20 = 0, k21 = 0, k22 = 0, k23 = 0;
  parameter real k24 = 0, k25 = 0, k26 = 0, k27 = 0, k28 = 0, k29 = 0, k30 = 0, k31 = 0;
  parameter real k32 = 0, k33 = 0, k34 = 0, k35 = 0, k36 = 0, k37 = 0, k38 = 0, k39 = 0;
  parameter real k40 = 0, k41 = 0, k42 = 0, k43 = 0, k44 = 0, k45 = 0, k46 = 0, k47 = 0;
  parameter real k48 = 0, k49 = 0, k50 = 0, k51 = 0, k52 = 0, k53 = 0, k54 = 0, k55 = 0;
  parameter real k56 = 0, k57 = 0, k58 = 0, k59 = 0, k60 = 0, k61 = 0, k62 = 0, k63 = 0;

  integer code;
  real threshold, k, conductance;

  analog begin
    threshold = V(vdd, vss) / 2;
    code = (V(d0, vss) > threshold) + 2 * (V(d1, vss) > threshold) + 4 * (V(d2, vss) > threshold)
      + 8 * (V(d3, vss) > threshold) + 16 * (V(d4, vss) > threshold) + 32 * (V(d5, vss) > threshold);

    case (code)
      0: k = k0; 1: k = k1; 2: k = k2; 3: k = k3;
      4: k = k4; 5: k = k5; 6: k = k6; 7: k = k7;
      8: k = k8; 9: k = k9; 10: k = k10; 11: k = k11;
      12: k = k12; 13: k = k13; 14: k = k14; 15: k = k15;
      16: k = k16; 17: k = k17; 18: k = k18; 19: k = k19;
      20: k = k20; 21: k = k21; 22: k = k22; 23: k = k23;
      24: k = k24; 25: k = k25; 26: k = k26; 27: k = k27;
      28: k = k28; 29: k = k29; 30: k = k30; 31: k = k31;
      32: k = k32; 33: k = k33; 34: k = k34; 35: k = k35;
      36: k = k36; 37: k = k37; 38: k = k38; 39: k = k39;
      40: k = k40; 41: k = k41; 42: k = k42; 43: k = k43;
      44: k = k44; 45: k = k45; 46: k = k46; 47: k = k47;
      48: k = k48; 49: k = k49; 50: k = k50; 51: k = k51;
      52: k = k52; 53: k = k53; 54: k = k54; 55: k = k55;
      56: k = k56; 57: k = k57; 58: k = k58; 59: k = k59;
      60: k = k60; 61: k = k61; 62: k = k62; 63: k = k63;
    endcase

    // yin = (1 - k)/(z + r) + 1/rout + s c, referred to the level of cin
    conductance = (1 - k) / (z + r) + 1 / rout;
    I(in, vss) <+ conductance * (V(in, vss) - vx) + c * ddt(V(in, vss));

    // the level output, vx
    V(level, vss) <+ vx;
  end
endmodule
