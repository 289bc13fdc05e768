// Lecuro oscillator model: cdac, fine current and ring, with the divider as a phase integrator
`include "constants.vams"
`include "disciplines.vams"

module lecuro_vco(code5, code4, code3, code2, code1, code0, x, tdie, tgate, bias, en, ratio1, ratio0, fb, fout, phase, vss);
  input code5, code4, code3, code2, code1, code0, x, tdie, tgate, bias, en, ratio1, ratio0;
  output fb, fout, phase;
  inout vss;
  electrical code5, code4, code3, code2, code1, code0, x, tdie, tgate, bias, en, ratio1, ratio0, fb, fout, phase, vss;

  parameter real vdd = 0.7;
  parameter real fref = 250e6;
  parameter real phase0 = 0.125;
  parameter real sharp = 20;

  // ring: ln(f) against u = ln(i / 100 uA), a cubic at each temperature
  parameter real ring_m40_0 = 22.7, ring_m40_1 = 0.7, ring_m40_2 = 0, ring_m40_3 = 0;
  parameter real ring_25_0 = 22.7, ring_25_1 = 0.7, ring_25_2 = 0, ring_25_3 = 0;
  parameter real ring_125_0 = 22.7, ring_125_1 = 0.7, ring_125_2 = 0, ring_125_3 = 0;
  parameter real ring_imin = 20e-6, ring_imax = 400e-6;

  // cdac and tail at 25 C, and their ratio to 25 C at -40 and 125 C
  parameter real coarse_m40 = 1, coarse_125 = 1, tail_m40 = 1, tail_125 = 1;
  parameter real ic0 = 1e-4, ic1 = 1e-4, ic2 = 1e-4, ic3 = 1e-4, ic4 = 1e-4, ic5 = 1e-4, ic6 = 1e-4, ic7 = 1e-4;
  parameter real ic8 = 1e-4, ic9 = 1e-4, ic10 = 1e-4, ic11 = 1e-4, ic12 = 1e-4, ic13 = 1e-4, ic14 = 1e-4, ic15 = 1e-4;
  parameter real ic16 = 1e-4, ic17 = 1e-4, ic18 = 1e-4, ic19 = 1e-4, ic20 = 1e-4, ic21 = 1e-4, ic22 = 1e-4, ic23 = 1e-4;
  parameter real ic24 = 1e-4, ic25 = 1e-4, ic26 = 1e-4, ic27 = 1e-4, ic28 = 1e-4, ic29 = 1e-4, ic30 = 1e-4, ic31 = 1e-4;
  parameter real ic32 = 1e-4, ic33 = 1e-4, ic34 = 1e-4, ic35 = 1e-4, ic36 = 1e-4, ic37 = 1e-4, ic38 = 1e-4, ic39 = 1e-4;
  parameter real ic40 = 1e-4, ic41 = 1e-4, ic42 = 1e-4, ic43 = 1e-4, ic44 = 1e-4, ic45 = 1e-4, ic46 = 1e-4, ic47 = 1e-4;
  parameter real ic48 = 1e-4, ic49 = 1e-4, ic50 = 1e-4, ic51 = 1e-4, ic52 = 1e-4, ic53 = 1e-4, ic54 = 1e-4, ic55 = 1e-4;
  parameter real ic56 = 1e-4, ic57 = 1e-4, ic58 = 1e-4, ic59 = 1e-4, ic60 = 1e-4, ic61 = 1e-4, ic62 = 1e-4, ic63 = 1e-4;
  parameter real it0 = 1e-5, it1 = 1e-5, it2 = 1e-5, it3 = 1e-5, it4 = 1e-5, it5 = 1e-5, it6 = 1e-5, it7 = 1e-5;
  parameter real it8 = 1e-5, it9 = 1e-5, it10 = 1e-5, it11 = 1e-5, it12 = 1e-5, it13 = 1e-5, it14 = 1e-5, it15 = 1e-5;
  parameter real it16 = 1e-5, it17 = 1e-5, it18 = 1e-5, it19 = 1e-5, it20 = 1e-5, it21 = 1e-5, it22 = 1e-5, it23 = 1e-5;
  parameter real it24 = 1e-5, it25 = 1e-5, it26 = 1e-5, it27 = 1e-5, it28 = 1e-5, it29 = 1e-5, it30 = 1e-5, it31 = 1e-5;
  parameter real it32 = 1e-5, it33 = 1e-5, it34 = 1e-5, it35 = 1e-5, it36 = 1e-5, it37 = 1e-5, it38 = 1e-5, it39 = 1e-5;
  parameter real it40 = 1e-5, it41 = 1e-5, it42 = 1e-5, it43 = 1e-5, it44 = 1e-5, it45 = 1e-5, it46 = 1e-5, it47 = 1e-5;
  parameter real it48 = 1e-5, it49 = 1e-5, it50 = 1e-5, it51 = 1e-5, it52 = 1e-5, it53 = 1e-5, it54 = 1e-5, it55 = 1e-5;
  parameter real it56 = 1e-5, it57 = 1e-5, it58 = 1e-5, it59 = 1e-5, it60 = 1e-5, it61 = 1e-5, it62 = 1e-5, it63 = 1e-5;

  integer code, ratio;
  real t, l1, l2, l3, tg, g1, g2, g3, coarse, tail, icoarse, itail, current, u, fm40, f25, f125, fring, divide, running, offset;

  analog begin
    // inputs
    code = 32 * (V(code5, vss) > vdd / 2) + 16 * (V(code4, vss) > vdd / 2) + 8 * (V(code3, vss) > vdd / 2)
         + 4 * (V(code2, vss) > vdd / 2) + 2 * (V(code1, vss) > vdd / 2) + (V(code0, vss) > vdd / 2);
    ratio = 2 * (V(ratio1, vss) > vdd / 2) + (V(ratio0, vss) > vdd / 2);
    divide = (ratio == 0) ? 24 : ((ratio == 1) ? 28 : 32);
    running = (V(en, vss) > vdd / 2) ? 1.0 : 0.0;

    // Lagrange weights through -40, 25 and 125 C
    t = V(tdie, vss);
    l1 = (t - 25) * (t - 125) / ((-40 - 25) * (-40 - 125));
    l2 = (t + 40) * (t - 125) / ((25 + 40) * (25 - 125));
    l3 = (t + 40) * (t - 25) / ((125 + 40) * (125 - 25));

    // coarse and tail currents at the present code
    case (code)
      0: begin icoarse = ic0; itail = it0; end
      1: begin icoarse = ic1; itail = it1; end
      2: begin icoarse = ic2; itail = it2; end
      3: begin icoarse = ic3; itail = it3; end
      4: begin icoarse = ic4; itail = it4; end
      5: begin icoarse = ic5; itail = it5; end
      6: begin icoarse = ic6; itail = it6; end
      7: begin icoarse = ic7; itail = it7; end
      8: begin icoarse = ic8; itail = it8; end
      9: begin icoarse = ic9; itail = it9; end
      10: begin icoarse = ic10; itail = it10; end
      11: begin icoarse = ic11; itail = it11; end
      12: begin icoarse = ic12; itail = it12; end
      13: begin icoarse = ic13; itail = it13; end
      14: begin icoarse = ic14; itail = it14; end
      15: begin icoarse = ic15; itail = it15; end
      16: begin icoarse = ic16; itail = it16; end
      17: begin icoarse = ic17; itail = it17; end
      18: begin icoarse = ic18; itail = it18; end
      19: begin icoarse = ic19; itail = it19; end
      20: begin icoarse = ic20; itail = it20; end
      21: begin icoarse = ic21; itail = it21; end
      22: begin icoarse = ic22; itail = it22; end
      23: begin icoarse = ic23; itail = it23; end
      24: begin icoarse = ic24; itail = it24; end
      25: begin icoarse = ic25; itail = it25; end
      26: begin icoarse = ic26; itail = it26; end
      27: begin icoarse = ic27; itail = it27; end
      28: begin icoarse = ic28; itail = it28; end
      29: begin icoarse = ic29; itail = it29; end
      30: begin icoarse = ic30; itail = it30; end
      31: begin icoarse = ic31; itail = it31; end
      32: begin icoarse = ic32; itail = it32; end
      33: begin icoarse = ic33; itail = it33; end
      34: begin icoarse = ic34; itail = it34; end
      35: begin icoarse = ic35; itail = it35; end
      36: begin icoarse = ic36; itail = it36; end
      37: begin icoarse = ic37; itail = it37; end
      38: begin icoarse = ic38; itail = it38; end
      39: begin icoarse = ic39; itail = it39; end
      40: begin icoarse = ic40; itail = it40; end
      41: begin icoarse = ic41; itail = it41; end
      42: begin icoarse = ic42; itail = it42; end
      43: begin icoarse = ic43; itail = it43; end
      44: begin icoarse = ic44; itail = it44; end
      45: begin icoarse = ic45; itail = it45; end
      46: begin icoarse = ic46; itail = it46; end
      47: begin icoarse = ic47; itail = it47; end
      48: begin icoarse = ic48; itail = it48; end
      49: begin icoarse = ic49; itail = it49; end
      50: begin icoarse = ic50; itail = it50; end
      51: begin icoarse = ic51; itail = it51; end
      52: begin icoarse = ic52; itail = it52; end
      53: begin icoarse = ic53; itail = it53; end
      54: begin icoarse = ic54; itail = it54; end
      55: begin icoarse = ic55; itail = it55; end
      56: begin icoarse = ic56; itail = it56; end
      57: begin icoarse = ic57; itail = it57; end
      58: begin icoarse = ic58; itail = it58; end
      59: begin icoarse = ic59; itail = it59; end
      60: begin icoarse = ic60; itail = it60; end
      61: begin icoarse = ic61; itail = it61; end
      62: begin icoarse = ic62; itail = it62; end
      63: begin icoarse = ic63; itail = it63; end
    endcase
    // The coarse and tail currents follow the filtered mirror gates, which lag the die (tgate).
    // All of their temperature change is carried by the lag, the slower case.
    tg = V(tgate, vss);
    g1 = (tg - 25) * (tg - 125) / ((-40 - 25) * (-40 - 125));
    g2 = (tg + 40) * (tg - 125) / ((25 + 40) * (25 - 125));
    g3 = (tg + 40) * (tg - 25) / ((125 + 40) * (125 - 25));
    coarse = g1 * coarse_m40 + g2 + g3 * coarse_125;
    tail = g1 * tail_m40 + g2 + g3 * tail_125;
    current = V(bias, vss) * (icoarse * coarse + V(x, vss) * itail * tail);

    // ring frequency, held linear below the fitted range
    u = ln(min(max(current, ring_imin), ring_imax) / 100e-6);
    fm40 = ring_m40_0 + u * (ring_m40_1 + u * (ring_m40_2 + u * ring_m40_3));
    f25 = ring_25_0 + u * (ring_25_1 + u * (ring_25_2 + u * ring_25_3));
    f125 = ring_125_0 + u * (ring_125_1 + u * (ring_125_2 + u * ring_125_3));
    fring = running * exp(l1 * fm40 + l2 * f25 + l3 * f125) * min(max(current, 0) / ring_imin, 1);

    // The integrated phase is taken against the nominal reference, so it stays small in lock
    // and keeps its accuracy over a long run.
    // OpenVAF's idt holds its initial value at the operating point only and restarts from zero in
    // the transient, so the start phase is added outside it.
    offset = phase0 + idt(fring / divide - fref, 0);
    V(phase, vss) <+ offset;
    V(fb, vss) <+ vdd / 2 * (1 + tanh(sharp * sin(`M_TWO_PI * (offset + fref * $abstime))));
    V(fout, vss) <+ fring * 1e-9;
  end
endmodule
