// Lecuro mixer filter model: one triode device charging a capacitor from two mixer levels
`include "disciplines.vams"

module lecuro_filter(in, out, tdie, vss);
  input in, tdie;
  output out;
  inout vss;
  electrical in, out, tdie, vss, state;

  parameter real vdd = 0.7;
  parameter real offset = 0;
  // a level to start from; below zero the filter starts where its first input settles it
  parameter real start = -1;

  // mixer levels and charge rates (1/s) towards each, at -40, 25 and 125 C
  parameter real high_m40 = 0.15, low_m40 = 0.0, up_m40 = 1e8, down_m40 = 1e8;
  parameter real high_25 = 0.15, low_25 = 0.0, up_25 = 1e8, down_25 = 1e8;
  parameter real high_125 = 0.15, low_125 = 0.0, up_125 = 1e8, down_125 = 1e8;

  real t, l1, l2, l3, high, low, up, down, share, v;

  analog begin
    t = V(tdie, vss);
    l1 = (t - 25) * (t - 125) / ((-40 - 25) * (-40 - 125));
    l2 = (t + 40) * (t - 125) / ((25 + 40) * (25 - 125));
    l3 = (t + 40) * (t - 25) / ((125 + 40) * (125 - 25));
    high = l1 * high_m40 + l2 * high_25 + l3 * high_125;
    low = l1 * low_m40 + l2 * low_25 + l3 * low_125;
    up = l1 * up_m40 + l2 * up_25 + l3 * up_125;
    down = l1 * down_m40 + l2 * down_25 + l3 * down_125;

    share = min(max(V(in, vss) / vdd, 0), 1);
    v = V(state, vss);
    I(state, vss) <+ ddt(V(state, vss)) - share * up * (high - v) + (1 - share) * down * (v - low);
    // The operating point alone is held at the start level, by a conductance far above the rates.
    if (start >= 0 && $abstime <= 0)
      I(state, vss) <+ 1e6 * (up + down) * (v + offset - start);
    V(out, vss) <+ v + offset;
  end
endmodule
